"""Variant schematics of the bias reference, each a .subckt bias with the drawn cell's pins."""

import functools
import math

from onepair import Kit, netlist
from onepair.blocks.bias import SEGMENT_MAX_UM, Bias

# instance line after the nets, ohm per um at tt and 27 C in 20 um pieces, and W in um
RESISTORS = {
    "high_po": ("sky130_fd_pr__res_high_po_0p69 l={l:g}", 497.3, 0.69),
    "xhigh_po": ("sky130_fd_pr__res_xhigh_po_0p69 l={l:g}", 3154.0, 0.69),
    "generic_nd": ("sky130_fd_pr__res_generic_nd w=0.42 l={l:g}", 274.6, 0.42),
    "rppd": ("rppd w=0.5u l={l:g}u b=0", 514.8, 0.5),
    "rsil": ("rsil w=0.5u l={l:g}u b=0", 14.36, 0.5),
}
PLAIN_RESISTOR = {"sky130": "high_po", "ihp-sg13g2": "rppd"}
MODELS = {
    "sky130": {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8",
               "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt"},
    "ihp-sg13g2": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
}
# W and L of one unit of the core's PMOS mirror, and the units in its diode
PMOS_UNIT = {"sky130": (2, 2, 4), "ihp-sg13g2": (1, 2, 8)}
GRID_UM = 0.005
MINIMUM_UM = 1.0


@functools.lru_cache(maxsize=None)
def plain_cell(kit_name):
    """The cell's schematic and resistor length, read once per run."""
    reference = Bias(Kit(kit_name), 4)
    return netlist.bias(reference), reference.resistor_um()


def plain(kit_name):
    return plain_cell(kit_name)[0]


def plain_ohm(kit_name):
    """Resistance of the plain core's chain at tt and 27 C, from its type and length."""
    return plain_cell(kit_name)[1] * RESISTORS[PLAIN_RESISTOR[kit_name]][1]


def to_um(pieces):
    """Pieces of (type, ohm) as pieces of (type, um)."""
    return [(kind, ohm / RESISTORS[kind][1]) for kind, ohm in pieces]


class Chains:
    """Segment counts of every resistor chain, kept fixed once the tuning has found them.

    A segment adds its own contact heads, so a count that changes with the length would make
    the current jump as the tuning moves the length.
    """

    def __init__(self, frozen=None):
        self.frozen = dict(frozen or {})
        self.seen = {}

    def freeze(self):
        return {key: math.ceil(1.01 * length / SEGMENT_MAX_UM) for key, length in self.seen.items()}

    def lines(self, prefix, start, end, pieces):
        """Resistor chain from `start` to `end`, each piece cut into equal segments of about 20 um at most."""
        segments = []
        for kind, length in pieces:
            if length <= 0:
                continue
            self.seen[f"{prefix}/{kind}"] = length
            count = self.frozen.get(f"{prefix}/{kind}") or max(1, math.ceil(length / SEGMENT_MAX_UM - 1e-9))
            each = max(round(length / count / GRID_UM) * GRID_UM, MINIMUM_UM)
            segments += [(kind, round(each, 3))] * count
        nodes = [start] + [f"{prefix}{index}" for index in range(1, len(segments))] + [end]
        lines = [f"* {prefix}"]
        for index, (kind, length) in enumerate(segments):
            lines.append(f"X{prefix}_R{index + 1} {nodes[index]} {nodes[index + 1]} vss "
                         f"{RESISTORS[kind][0].format(l=length)}")
        return lines


def replace_resistor(text, lines):
    """The plain schematic with its resistor chain from nr to vss replaced by `lines`."""
    kept = []
    placed = False
    for line in text.splitlines():
        if line.startswith("* resistor") or line.startswith("Xresistor"):
            if not placed:
                kept += lines
                placed = True
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def append(text, lines):
    """The schematic with `lines` added before its .ends."""
    body = text.rstrip().splitlines()
    return "\n".join(body[:-1] + lines + body[-1:]) + "\n"


def mos(kit_name, name, count, drain, gate, source, w, l, device="nmos"):
    model = MODELS[kit_name][device]
    body = "vss" if device.startswith("nmos") else "vdd"
    unit = "" if kit_name == "sky130" else "u"
    return [f"X{name}{index} {drain} {gate} {source} {body} {model} w={w:g}{unit} l={l:g}{unit}"
            for index in range(1, count + 1)]


class Variant:
    """A schematic family with one scale on every resistor, which the tuning sets for 4 uA at tt."""

    key = ""
    title = ""

    def text(self, kit_name, scale, chains):
        raise NotImplementedError

    def resistors(self, kit_name, scale):
        """Pieces of (chain, type, um) of every resistor."""
        raise NotImplementedError


class Plain(Variant):
    title = "plain core"

    def __init__(self, key="plain"):
        self.key = key

    def resistors(self, kit_name, scale):
        (kind, length), = to_um([(PLAIN_RESISTOR[kit_name], scale * plain_ohm(kit_name))])
        return [("resistor", kind, length)]

    def text(self, kit_name, scale, chains):
        return plain(kit_name)


class Mix(Variant):
    """The core's resistor in series with a second type that carries `share` of the resistance at tt."""

    title = "series resistor mix"

    def __init__(self, key, second, share):
        self.key = key
        self.second = second
        self.share = share

    def resistors(self, kit_name, scale):
        total = scale * plain_ohm(kit_name)
        pieces = to_um([(PLAIN_RESISTOR[kit_name], (1 - self.share) * total), (self.second[kit_name], self.share * total)])
        return [("resistor", kind, length) for kind, length in pieces if length > 0]

    def text(self, kit_name, scale, chains):
        return replace_resistor(plain(kit_name), chains.lines("resistor", "nr", "vss", [
            (kind, length) for _, kind, length in self.resistors(kit_name, scale)]))


class Single(Variant):
    """The plain core with its resistor of another type."""

    title = "resistor of another type"

    def __init__(self, key, kinds):
        self.key = key
        self.kinds = kinds

    def resistors(self, kit_name, scale):
        (kind, length), = to_um([(self.kinds[kit_name], scale * plain_ohm(kit_name))])
        return [("resistor", kind, length)]

    def text(self, kit_name, scale, chains):
        return replace_resistor(plain(kit_name), chains.lines("resistor", "nr", "vss", [
            (kind, length) for _, kind, length in self.resistors(kit_name, scale)]))


class Follower(Variant):
    """PTAT core plus a VGS/R2 leg, summed at the output in a PMOS mirror.

    A PMOS copy of the core current biases the gate device, whose VGS a wide NMOS follower
    puts across R2. The follower's drain current is mirrored into the output beside the
    core's own PTAT leg. `ratio` is R2 against the core's resistor, of the core's type.
    """

    title = "PTAT plus VGS/R2"

    def __init__(self, key, ratio, mirror_device):
        self.key = key
        self.ratio = ratio
        self.mirror_device = mirror_device

    # gate device and follower, W, L and fingers
    GATE = (4, 1, 1)
    FOLLOWER = (4, 1, 2)
    # fingers of the mirror's diode, its copy into out and, on SG13G2, a quarter into cas
    MIRROR = {"sky130": (2, 2, 0), "ihp-sg13g2": (4, 4, 1)}

    def resistors(self, kit_name, scale):
        kind = PLAIN_RESISTOR[kit_name]
        core = scale * plain_ohm(kit_name)
        (_, core_um), (_, second_um) = to_um([(kind, core), (kind, core * self.ratio[kit_name])])
        return [("resistor", kind, core_um), ("ctat_resistor", kind, second_um)]

    def text(self, kit_name, scale, chains):
        (_, kind, core_um), (_, _, second_um) = self.resistors(kit_name, scale)
        text = replace_resistor(plain(kit_name), chains.lines("resistor", "nr", "vss", [(kind, core_um)]))
        w, l, diode_units = PMOS_UNIT[kit_name]
        gate_w, gate_l, gate_count = self.GATE
        follower_w, follower_l, follower_count = self.FOLLOWER
        diode, copies, cascode = self.MIRROR[kit_name]
        mirror_w, mirror_l, mirror_model = self.mirror_device[kit_name]
        lines = ["* ctat_bias"] + mos(kit_name, "ctat_bias_M", diode_units // 4, "cd", "p", "vdd", w, l, "pmos")
        lines += ["* ctat_gate"] + mos(kit_name, "ctat_gate_M", gate_count, "cd", "cg", "vss", gate_w, gate_l)
        lines += ["* ctat_follower"]
        lines += mos(kit_name, "ctat_follower_M", follower_count, "cq", "cd", "cg", follower_w, follower_l)
        lines += chains.lines("ctat_resistor", "cg", "vss", [(kind, second_um)])
        lines += ["* ctat_mirror"]
        lines += mos(kit_name, "ctat_mirror_A", diode, "cq", "cq", "vdd", mirror_w, mirror_l, mirror_model)
        lines += mos(kit_name, "ctat_mirror_B", copies, "out", "cq", "vdd", mirror_w, mirror_l, mirror_model)
        lines += mos(kit_name, "ctat_mirror_C", cascode, "cas", "cq", "vdd", mirror_w, mirror_l, mirror_model)
        return append(text, lines)
