"""Beta-multiplier bias reference with a current-sensing start-up.

An NMOS diode and four units with a source resistor form a 1:4 mirror, and a PMOS mirror sets
both branches and copies the reference into the output leg (to M8 in the op-amp), a sense leg
of a quarter, and on SG13G2 a cascode leg into a diode whose gate biases M7c. The sense leg
drives a 1:4 NMOS mirror that holds the start-up device's gate low against a long, weak PMOS
pull-up once the reference runs, so the start-up device pulls the PMOS gate line only while
the core is off.
"""

import math
import os

from .parts import Part, find

CURRENT_RANGE_UA = (2.0, 20.0)

# a resistor longer than this is drawn as equal segments in series
SEGMENT_MAX_UM = 20.0

TABLES = os.path.join(os.path.dirname(__file__), "data")

# Sizes of each kit's devices, W of one finger and L in um. The PMOS units of SG13G2 carry
# half the current of SKY130's, since its mirror counts are doubled for two odd legs.
SIZES = {
    "sky130": {
        "core_nmos": (4, 2),
        "core_pmos": (2, 2),
        "core_pmos_pattern": "ABBA",
        "resistor_w": 0.69,
        "sense_mirror": (2, 1),
        "pull_up": (0.42, 18),
        "startup": (1, 2),
    },
    "sg13g2": {
        "core_nmos": (4, 2),
        "core_pmos": (1, 2),
        "core_pmos_pattern": "ABCDCBA/ABCECBA/ABCECBA/ABCDCBA",
        "resistor_w": 0.5,
        "sense_mirror": (2, 1),
        "pull_up": (0.15, 10),
        "startup": (1, 2),
        "cascode": (0.3, 3.5),
    },
}

# The resistor of each kit's core. rhigh is barred, since its negative temperature coefficient
# adds to the PTAT rise of the current (+176 % at fast_hot in the review's run).
RESISTORS = {"sky130": ("res_high_po",), "sg13g2": ("rppd",)}
BARRED = {"rhigh": "its negative temperature coefficient adds to the PTAT rise of the reference current"}

# the drawn cell's pins
PORTS = {"sky130": ["vdd", "vss", "out"], "sg13g2": ["vdd", "vss", "out", "cas"]}


def has_cascode(kit):
    """Whether the kit's reference has the cascode leg that biases M7c."""
    return "cas" in PORTS[kit.short_name]


class TableError(ValueError):
    pass


def table_path(kit):
    return os.path.join(TABLES, f"bias_resistor_{kit.short_name}.csv")


def counted(count):
    return f"{count} segment" + ("s" if count != 1 else "")


def read_table(path):
    """Rows (l_um, i_ua, r_ohm) of a resistor table by segment count, each count's rows in order of rising length."""
    name = os.path.basename(path)
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"bias resistor table {name} cannot be read: {error.strerror}") from None
    if not lines or lines[0] != "segments,l_um,i_ua,r_ohm":
        raise TableError(f"bias resistor table {name} has no header line segments,l_um,i_ua,r_ohm")

    # rows
    counts = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            values = ()
        if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values) \
                or values[0] != int(values[0]):
            raise TableError(f"bias resistor table {name}: row {number} '{line}' is not a whole segment count "
                             f"and three positive numbers")
        count, length = int(values[0]), values[1]
        if length > count * SEGMENT_MAX_UM + 1e-9:
            raise TableError(f"bias resistor table {name}: row {number} puts {length:g} um in {counted(count)} "
                             f"of at most {SEGMENT_MAX_UM:g} um")
        counts.setdefault(count, []).append(values[1:])
    if not counts:
        raise TableError(f"bias resistor table {name} has no rows")

    # each count on its own, in the order of the file
    for count, rows in counts.items():
        if len(rows) < 2:
            raise TableError(f"bias resistor table {name} has fewer than two rows of {counted(count)}")
        for (l_low, i_low, _), (l_high, i_high, _) in zip(rows, rows[1:]):
            if not (l_high > l_low and i_high < i_low):
                raise TableError(f"bias resistor table {name}: the current must fall as the length rises, "
                                 f"and does not between {l_low:g} and {l_high:g} um of {counted(count)}")
    return dict(sorted(counts.items()))


def resistor_length(kit, i_ua, path=None):
    """Segment count and total resistor length in um for a reference of `i_ua` at the typical corner.

    Each segment adds its own contact heads, so R jumps where the count changes. The fewest
    segments whose rows span the current are taken, and the length is interpolated among the
    rows of that count alone, linearly against 1/I, which the current follows closely.
    """
    counts = read_table(path or table_path(kit))
    for count, rows in counts.items():
        if not rows[-1][1] <= i_ua <= rows[0][1]:
            continue
        for (l_short, i_short, _), (l_long, i_long, _) in zip(rows, rows[1:]):
            if i_long <= i_ua <= i_short:
                fraction = (1 / i_ua - 1 / i_short) / (1 / i_long - 1 / i_short)
                return count, l_short + fraction * (l_long - l_short)
    low = min(rows[-1][1] for rows in counts.values())
    high = max(rows[0][1] for rows in counts.values())
    if not low <= i_ua <= high:
        raise TableError(f"bias current {i_ua:g} uA is outside the {low:g} to {high:g} uA of the resistor table")
    raise TableError(f"bias current {i_ua:g} uA falls between the segment counts of the resistor table")


def segments(kit, length_um, count):
    """`count` equal segments on the grid whose sum is nearest to the length."""
    if count < 1 or length_um > count * SEGMENT_MAX_UM + 1e-9:
        raise ValueError(f"a resistor of {length_um:g} um does not fit in {counted(count)} of at most "
                         f"{SEGMENT_MAX_UM:g} um")
    grid = kit.grid / 1000
    each = round(length_um / count / grid) * grid
    return [round(each, 3)] * count


class Bias:
    """Beta-multiplier reference of `i_ua` (2 to 20 uA) at the typical corner.

    On SG13G2 the cascode leg's diode has W `cascode_w` and L `cascode_l` (um), which the
    op-amp builder sets from M7c. A kit without that leg refuses both. `resistor_um` and
    `resistor_segments` override the length and segment count of the table, for the run that
    makes that table. A length without a count takes the fewest segments that hold it.
    """

    def __init__(self, kit, i_ua=4, cascode_w=None, cascode_l=None, resistor=None, resistor_um=None,
                 resistor_segments=None, name="bias"):
        low, high = CURRENT_RANGE_UA
        allowed = RESISTORS[kit.short_name]
        resistor = resistor or allowed[0]
        if resistor in BARRED:
            raise ValueError(f"resistor {resistor} is refused for the bias reference: {BARRED[resistor]}")
        if resistor not in allowed:
            raise ValueError(f"resistor {resistor} is not drawn for the bias reference on {kit.name} "
                             f"(known: {', '.join(allowed)})")
        if isinstance(i_ua, bool) or not isinstance(i_ua, (int, float)) or not math.isfinite(i_ua):
            raise ValueError(f"bias current {i_ua!r} is not a number of uA")
        if not low <= i_ua <= high:
            raise ValueError(f"bias current {i_ua:g} uA is outside {low:g} to {high:g} uA")
        self.kit = kit
        self.i_ua = i_ua
        self.cascode = has_cascode(kit)
        if self.cascode:
            default_w, default_l = SIZES[kit.short_name]["cascode"]
            self.cascode_w = default_w if cascode_w is None else cascode_w
            self.cascode_l = default_l if cascode_l is None else cascode_l
        elif cascode_w is not None or cascode_l is not None:
            raise ValueError(f"the bias reference on {kit.name} has no cascode leg to size")
        else:
            self.cascode_w = self.cascode_l = None
        self.resistor_type = resistor
        self.name = name
        self.sizes = SIZES[kit.short_name]
        self.ports = PORTS[kit.short_name]
        if resistor_um is None:
            resistor_segments, resistor_um = resistor_length(kit, i_ua)
        elif resistor_segments is None:
            resistor_segments = max(1, math.ceil(resistor_um / SEGMENT_MAX_UM - 1e-9))
        self.resistor = segments(kit, resistor_um, resistor_segments)
        self.parts = self._parts()

    def _parts(self):
        sizes = self.sizes
        parts = []

        # core: NMOS 1:4 with the resistor under the four units, PMOS legs
        w, l = sizes["core_nmos"]
        parts.append(Part("core_nmos", "mirror", {"ratio": (1, 4), "w": w, "l": l, "pattern": "ABBA", "dummies": 1,
                                                   "device": "nmos", "sources": ("s", "sr")},
                          {"in": "n1", "out": "p", "s": "vss", "sr": "nr", "b": "vss"}))
        nodes = ["nr"] + [f"r{index}" for index in range(1, len(self.resistor))] + ["vss"]
        for index, length in enumerate(self.resistor):
            parts.append(Part(f"resistor{index + 1}", "resistor", {"w": sizes["resistor_w"], "l": length},
                              {"p": nodes[index], "n": nodes[index + 1], "b": "vss"}))
        ratio = (4, 4, 4, 1, 1) if self.cascode else (4, 4, 4, 1)
        legs = {"in": "p", "out1": "n1", "out2": "out", "out3": "sn", "s": "vdd", "b": "vdd"}
        if self.cascode:
            legs["out4"] = "cas"
        w, l = sizes["core_pmos"]
        parts.append(Part("core_pmos", "mirror", {"ratio": ratio, "w": w, "l": l, "pattern": sizes["core_pmos_pattern"],
                                                   "dummies": 1, "device": "pmos"}, legs))

        # start-up: sense mirror, weak pull-up, start-up device
        w, l = sizes["sense_mirror"]
        parts.append(Part("sense_mirror", "mirror", {"ratio": (1, 4), "w": w, "l": l, "pattern": "ABBA", "dummies": 1,
                                                      "device": "nmos"},
                          {"in": "sn", "out": "su", "s": "vss", "b": "vss"}))
        w, l = sizes["pull_up"]
        parts.append(Part("pull_up", "mos", {"device": "pmos", "w": w, "l": l, "fingers": 1},
                          {"d": "su", "g": "vss", "s": "vdd", "b": "vdd"}))
        w, l = sizes["startup"]
        parts.append(Part("startup", "mos", {"device": "nmos", "w": w, "l": l, "fingers": 1},
                          {"d": "p", "g": "su", "s": "vss", "b": "vss"}))

        # cascode bias for M7c
        if self.cascode:
            parts.append(Part("cascode", "mos", {"device": "nmos", "w": self.cascode_w, "l": self.cascode_l, "fingers": 1},
                              {"d": "cas", "g": "cas", "s": "vss", "b": "vss"}))
        return parts

    def part(self, name):
        return find(self.parts, name)

    def resistor_um(self):
        return sum(self.resistor)

    def build(self):
        from .assembly import assemble
        cell = assemble(self.kit, self.name, self.parts, self.ports)
        cell.parameters.update({"i_ua": self.i_ua, "resistor_um": self.resistor, "ports": self.ports})
        self.cell = cell
        return cell
