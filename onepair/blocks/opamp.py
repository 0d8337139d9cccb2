"""Two-stage Miller op-amp with its bias reference inside.

An NMOS pair (M1 on inn, M2 on inp) drives a PMOS mirror load (M3 diode on M1's drain, M4 on
M2's), whose output, stage1, sets the gate of the PMOS driver M6. M8 takes the reference's
output leg, M5 is four of its units and feeds the pair's tail, and M7 sinks the second stage
from M8's gate. On SG13G2 M7 carries the cascode M7c, biased from the reference's cascode leg.
Cc and Rz in series run from stage1 to the output.
"""

import math
import tomllib

from ..kits.errors import KitError
from .bias import SEGMENT_MAX_UM, Bias, has_cascode
from .parts import Part, find

# Sizes of the decision variables, W and L in um, Cc in pF and Ibias in uA.
VARIABLES = ("w1", "l1", "w3", "l3", "w5", "l5", "w6", "l6", "w7", "l7", "cc_pf", "ibias_ua")

# Operating-point figures that the netlist derives Rz and the cascode diode from.
ESTIMATES = ("gm6_us", "c1_ff", "c2_ff", "i7_ua")

# Bounds of the decision variables on each kit, which the sizing search also reads.
BOUNDS = {
    "sky130": {"w1": (1, 64), "l1": (0.5, 4), "w3": (1, 64), "l3": (0.5, 4), "w5": (1, 64), "l5": (0.5, 4),
               "w6": (1, 200), "l6": (0.15, 2), "w7": (1, 200), "l7": (0.5, 4), "cc_pf": (0.5, 5), "ibias_ua": (2, 20)},
    "sg13g2": {"w1": (1, 96), "l1": (0.5, 4), "w3": (1, 64), "l3": (0.5, 10), "w5": (1, 64), "l5": (0.5, 10),
               "w6": (1, 200), "l6": (0.13, 2), "w7": (1, 200), "l7": (0.5, 10), "cc_pf": (0.5, 5), "ibias_ua": (2, 20)},
}

# Bounds of the estimates on both kits. At seven corners of BOUNDS, scripts/opamp-corner-estimates
# at commit 720166e printed gm6 from 0.22 to 42800 uS, C1 from 0.98 to 2500 fF, C2 from 2003 to
# 4430 fF and I7 from 0.013 to 26000 uA, and every bound holds those but the least gm6. C2 contains
# the 2 pF load, so it starts there. gm6 starts at 2 uS, because Rz is at least (1 + C2/Cc)/gm6,
# or 1.4/gm6, and must stay within RZ_MAX_OHM. That refuses the two corners whose second stage
# carries 13 to 15 nA, while the two that carry the most current ask for an Rz of 47 and 83 ohm,
# which the kit's shortest resistor refuses.
ESTIMATE_BOUNDS = {"gm6_us": (2, 1e5), "c1_ff": (0.5, 1e4), "c2_ff": (2000, 2e4), "i7_ua": (0.01, 1e5)}

# Rz above a megohm is refused. That is 207 segments of 20 um on SKY130 and 96 on SG13G2, while
# the corners above whose second stage carries a microamp or more need 200 kOhm at most.
RZ_MAX_OHM = 1e6

# Decision variables that size each part, W then L; M7c takes W7 and a fixed L.
PART_VARIABLES = {"pair": ("w1", "l1"), "load": ("w3", "l3"), "tail": ("w5", "l5"), "driver": ("w6", "l6"),
                  "sink": ("w7", "l7"), "cascode": ("w7", None)}

UNITS = {"w": "um", "l": "um", "cc_pf": "pF", "ibias_ua": "uA", "gm6_us": "uS", "c1_ff": "fF", "c2_ff": "fF",
         "i7_ua": "uA"}

# Drawing choices of each kit: widest finger, units in one row, resistor width, largest MIM unit.
# M7c's L is fixed, and its diode in the reference runs at cascode_density times M7c's current
# density. The window is narrow (R26): on the SG13G2 base point 29.2, the factor of the signed-off
# reference's own stand-in, left M7 45 mV into saturation at fast, and 40 left M7c 41 mV at slow.
# 35 keeps both 59 mV or more at every corner.
STYLE = {
    "sky130": {"finger_um": 8.0, "row_units": 8, "rz_w": 1.41, "cc_unit_ff": 100.0},
    "sg13g2": {"finger_um": 5.0, "row_units": 8, "rz_w": 0.5, "cc_unit_ff": 100.0,
               "cascode_l": 1.0, "cascode_diode_w": 0.3, "cascode_density": 35},
}

# The slow-cold slew study favours the low-threshold pair on SKY130 (S4), which the kit offers
# to schematics and does not draw yet.
PAIR_DEVICES = {"sky130": ("nmos", "nmos_lvt"), "sg13g2": ("nmos",)}

PORTS = ["inp", "inn", "out", "vdd", "vss"]


class SizesError(ValueError):
    pass


def fingers(kit, w_um, widest_um, multiple=1):
    """Finger count (a multiple of `multiple`) and the finger width on the grid for a total W."""
    count = max(multiple, math.ceil(w_um / widest_um - 1e-9))
    count = multiple * math.ceil(count / multiple)
    grid = kit.grid / 1000
    width = round(w_um / count / grid) * grid
    return count, round(width, 3)


def array_fingers(kit, w_um, widest_um, row_units):
    """Finger count, finger width and unit string of a one-device array in equal rows of at most `row_units`."""
    count, _ = fingers(kit, w_um, widest_um)
    rows = math.ceil(count / row_units)
    count, width = fingers(kit, w_um, widest_um, multiple=rows)
    length = count // rows
    return count, width, "/".join(["A" * length] * rows)


def identity(*nets):
    return {net: net for net in nets}


def zero_resistor(gm6_us, c1_ff, c2_ff, cc_ff):
    """Rz in ohms that puts the zero on the second pole, gm6 Cc / (C1 C2 + Cc (C1 + C2)).

    The zero sits at 1 / (Cc (Rz - 1/gm6)).
    """
    gm6 = gm6_us * 1e-6
    c1, c2, cc = c1_ff * 1e-15, c2_ff * 1e-15, cc_ff * 1e-15
    pole = gm6 * cc / (c1 * c2 + cc * (c1 + c2))
    return 1 / gm6 + 1 / (cc * pole)


def second_pole_mhz(gm6_us, c1_ff, c2_ff, cc_ff):
    gm6 = gm6_us * 1e-6
    c1, c2, cc = c1_ff * 1e-15, c2_ff * 1e-15, cc_ff * 1e-15
    return gm6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi) / 1e6


def unit(name):
    return UNITS.get(name, UNITS.get(name[0]))


def check_bounds(kit, sizes, estimates):
    """Refuse a decision variable outside the kit's BOUNDS or an estimate outside ESTIMATE_BOUNDS."""
    for values, bounds, whose in ((sizes, BOUNDS[kit.short_name], f"the sizing's bounds on {kit.name}"),
                                  (estimates, ESTIMATE_BOUNDS, "the estimates' bounds")):
        for name, (low, high) in bounds.items():
            if not low <= values[name] <= high:
                raise SizesError(f"{name} = {values[name]:g} {unit(name)} is outside {whose}, "
                                 f"{low:g} to {high:g} {unit(name)}")


def read_sizes(path):
    """The sizes file: kit, [sizes] with every decision variable, [estimates], and an optional pair device."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise SizesError(f"sizes file {path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not TOML: {error}") from None
    for table, names in (("sizes", VARIABLES), ("estimates", ESTIMATES)):
        values = data.get(table)
        if not isinstance(values, dict):
            raise SizesError(f"sizes file {path} has no [{table}] table")
        missing = [name for name in names if name not in values]
        extra = sorted(set(values) - set(names))
        if missing or extra:
            raise SizesError(f"sizes file {path}: [{table}] " + (f"lacks {', '.join(missing)}" if missing
                                                                  else f"has unknown {', '.join(extra)}"))
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizesError(f"sizes file {path}: {name} = {value!r} is not a positive number")
    if not isinstance(data.get("kit"), str):
        raise SizesError(f"sizes file {path} names no kit")
    extra = sorted(set(data) - {"kit", "pair_device", "sizes", "estimates"})
    if extra:
        raise SizesError(f"sizes file {path} has unknown {', '.join(extra)}")
    return data


class Opamp:
    """The op-amp from the decision variables (`sizes`, keyed as VARIABLES) and the operating-point
    estimates (keyed as ESTIMATES) that set Rz and, on SG13G2, the cascode diode."""

    def __init__(self, kit, sizes, estimates, pair_device="nmos", name="opamp"):
        missing = [key for key in VARIABLES if key not in sizes] + [key for key in ESTIMATES if key not in estimates]
        if missing:
            raise ValueError(f"op-amp sizes lack {', '.join(missing)}")
        if pair_device not in PAIR_DEVICES[kit.short_name]:
            raise ValueError(f"input pair device {pair_device!r} is not offered on {kit.name} "
                             f"(known: {', '.join(PAIR_DEVICES[kit.short_name])})")
        for key, value in [*sizes.items(), *estimates.items()]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizesError(f"{key} = {value!r} is not a number")
        self.kit = kit
        self.sizes = {key: float(sizes[key]) for key in VARIABLES}
        self.estimates = {key: float(estimates[key]) for key in ESTIMATES}
        check_bounds(kit, self.sizes, self.estimates)
        self.pair_device = pair_device
        self.name = name
        self.ports = list(PORTS)
        self.style = STYLE[kit.short_name]
        self.cascode = has_cascode(kit)
        self.rz_ohm = zero_resistor(self.estimates["gm6_us"], self.estimates["c1_ff"], self.estimates["c2_ff"],
                                    1000 * self.sizes["cc_pf"])
        if self.rz_ohm > RZ_MAX_OHM:
            raise SizesError(f"Rz of {self.rz_ohm / 1e6:.3g} MOhm from gm6_us, c1_ff, c2_ff and cc_pf is over "
                             f"{RZ_MAX_OHM / 1e6:g} MOhm, the longest Rz that the op-amp draws")
        self.bias = Bias(kit, self.sizes["ibias_ua"], **self._cascode_diode(), name="bias")
        self.parts = self._parts()
        self._check_devices()

    @classmethod
    def from_file(cls, path, kit_name=None):
        from ..kits import Kit
        data = read_sizes(path)
        if kit_name is not None and Kit(kit_name).short_name != Kit(data["kit"]).short_name:
            raise SizesError(f"sizes file {path} is for {data['kit']}, not {kit_name}")
        try:
            return cls(Kit(data["kit"]), data["sizes"], data["estimates"], data.get("pair_device", "nmos"))
        except SizesError as error:
            raise SizesError(f"sizes file {path}: {error}") from None

    def _check_devices(self):
        """Refuse a finger or a derived device that the kit's model cards do not cover, whatever the bounds."""
        kit = self.kit
        for part in self.parts:
            if part.kind not in ("mirror", "array"):
                continue
            w, l = part.parameters["w"], part.parameters["l"]
            try:
                kit.mos_size(part.parameters["device"], w, l)
            except KitError as error:
                w_name, l_name = PART_VARIABLES[part.name]
                given = f"{w_name} = {self.sizes[w_name]:g} um " + (f"and {l_name} = {self.sizes[l_name]:g} um give"
                                                                     if l_name else "gives")
                raise SizesError(f"{given} {part.name} fingers of W {w:g} um and L {l:g} um, which the kit refuses: "
                                 f"{error}") from None
        if self.cascode:
            w, l = self.bias.cascode_w, self.bias.cascode_l
            try:
                kit.mos_size("nmos", w, l)
            except KitError as error:
                raise SizesError(f"w7, i7_ua and ibias_ua give the reference's cascode diode W {w:g} um and L {l:g} um, "
                                 f"which the kit refuses: {error}") from None

    def _cascode_diode(self):
        """W and L of the reference's cascode diode, a copy of M7c scaled to the leg's current.

        The leg carries a quarter of Ibias. W stays at its narrow value and L follows, unless L
        would pass the card's 10 um, where W shrinks instead.
        """
        if not self.cascode:
            return {}
        style = self.style
        leg_ua = self.sizes["ibias_ua"] / 4
        ratio = (self.sizes["w7"] / style["cascode_l"]) * (leg_ua / self.estimates["i7_ua"]) / style["cascode_density"]
        grid = self.kit.grid / 1000
        w = style["cascode_diode_w"]
        l = w / ratio
        if l > 10:
            l = 10.0
            w = max(0.15, ratio * l)
        return {"cascode_w": round(round(w / grid) * grid, 3), "cascode_l": round(round(l / grid) * grid, 3)}

    def _parts(self):
        kit, sizes, style = self.kit, self.sizes, self.style
        widest, row_units = style["finger_um"], style["row_units"]
        parts = []

        # input pair, cross-coupled in a quad
        count, w = fingers(kit, sizes["w1"], widest, multiple=2)
        half = count // 2
        pattern = "A" * half + "B" * half + "/" + "B" * half + "A" * half
        parts.append(Part("pair", "array", {"device": self.pair_device, "w": w, "l": sizes["l1"], "pattern": pattern,
                                            "dummies": 1, "nets": {"A": {"d": "mirror", "g": "inn", "s": "tail"},
                                                                   "B": {"d": "stage1", "g": "inp", "s": "tail"}}},
                          dict(identity("mirror", "inn", "tail", "stage1", "inp"), b="vss")))

        # load mirror, an even count so that ABBA needs no doubling
        count, w = fingers(kit, sizes["w3"], widest, multiple=2)
        parts.append(Part("load", "mirror", {"ratio": (count, count), "w": w, "l": sizes["l3"], "pattern": "ABBA",
                                             "dummies": 1, "device": "pmos"},
                          {"in": "mirror", "out": "stage1", "s": "vdd", "b": "vdd"}))

        # M8 and the tail M5, four of M8's units
        count, w = fingers(kit, sizes["w5"], widest)
        parts.append(Part("tail", "mirror", {"ratio": (count, 4 * count), "w": w, "l": sizes["l5"], "pattern": "ABBA",
                                             "dummies": 1, "device": "nmos"},
                          {"in": "nbias", "out": "tail", "s": "vss", "b": "vss"}))

        # second stage
        count, w, pattern = array_fingers(kit, sizes["w6"], widest, row_units)
        parts.append(Part("driver", "array", {"device": "pmos", "w": w, "l": sizes["l6"], "pattern": pattern, "dummies": 1,
                                              "nets": {"A": {"d": "out", "g": "stage1", "s": "vdd"}}},
                          dict(identity("out", "stage1", "vdd"), b="vdd")))
        count, w7, pattern = array_fingers(kit, sizes["w7"], widest, row_units)
        sink = "sink" if self.cascode else "out"
        parts.append(Part("sink", "array", {"device": "nmos", "w": w7, "l": sizes["l7"], "pattern": pattern, "dummies": 1,
                                            "nets": {"A": {"d": sink, "g": "nbias", "s": "vss"}}},
                          dict(identity(sink, "nbias", "vss"), b="vss")))
        if self.cascode:
            parts.append(Part("cascode", "array", {"device": "nmos", "w": w7, "l": style["cascode_l"], "pattern": pattern,
                                                   "dummies": 1, "nets": {"A": {"d": "out", "g": "cas", "s": "sink"}}},
                              dict(identity("out", "cas", "sink"), b="vss")))

        # compensation: Rz from stage1, then Cc with its bottom plate on the output
        try:
            segments = 1
            while kit.resistor_length(style["rz_w"], self.rz_ohm / segments) > SEGMENT_MAX_UM:
                segments += 1
            each = kit.resistor_length(style["rz_w"], self.rz_ohm / segments)
        except KitError as error:
            raise SizesError(f"Rz of {self.rz_ohm:.4g} ohm from gm6_us, c1_ff, c2_ff and cc_pf is refused by the kit: "
                             f"{error}") from None
        nodes = ["stage1"] + [f"rz{index}" for index in range(1, segments)] + ["zero"]
        for index in range(segments):
            parts.append(Part(f"rz{index + 1}", "resistor", {"w": style["rz_w"], "l": each},
                              {"p": nodes[index], "n": nodes[index + 1], "b": "vss"}))
        units = 8 * max(1, math.ceil(1000 * sizes["cc_pf"] / 8 / style["cc_unit_ff"] - 1e-9))
        parts.append(Part("cc", "caparray", {"unit": 1000 * sizes["cc_pf"] / units, "groups": (units // 2, units // 2),
                                             "dummies": 1},
                          {"a": "zero", "b": "zero", "bot": "out"}))
        return parts

    def part(self, name):
        return find(self.parts, name)

    def bias_nets(self):
        """The nets of the reference's pins inside the op-amp."""
        nets = {"vdd": "vdd", "vss": "vss", "out": "nbias", "cas": "cas"}
        return [nets[pin] for pin in self.bias.ports]
