"""IHP SG13G2 layer map, rule values and device drawing."""

from functools import partial

import klayout.db as db

from . import drawing
from .drawing import Device, MimCap, PolyResistor
from .errors import KitError
from .sg13g2_models import MODEL_RANGES

NAME = "ihp-sg13g2"
GRID = 5
_row = partial(drawing.row, grid=GRID)
_grown_to_area = partial(drawing.grown_to_area, grid=GRID)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell:block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# pin shape and label text on each routing layer (purposes pin 2 and text 25)
PIN_LAYERS = {
    "Metal1": ((8, 2), (8, 25)),
    "Metal2": ((10, 2), (10, 25)),
    "Metal3": ((30, 2), (30, 25)),
    "Metal4": ((50, 2), (50, 25)),
    "Metal5": ((67, 2), (67, 25)),
    "TopMetal1": ((126, 2), (126, 25)),
    "TopMetal2": ((134, 2), (134, 25)),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}

# Rule values in nm (areas in nm2, distances of LU in nm), named as in the SG13G2
# layout rules. Mn and Vn are the rules that Metal2 to Metal5 and Via2 to Via4 share.
RULES = {
    "NW.a": 620,
    "NW.b": 620,
    "NW.c": 310,
    "NW.d": 310,
    "NW.e": 240,
    "NW.f": 240,
    "Act.a": 150,
    "Act.b": 210,
    "Act.c": 230,
    "Act.d": 122000,
    "Gat.a": 130,
    "Gat.a1": 130,
    "Gat.a2": 130,
    "Gat.b": 180,
    "Gat.c": 180,
    "Gat.d": 70,
    "Gat.e": 90000,
    "pSD.a": 310,
    "pSD.b": 310,
    "pSD.c": 180,
    "pSD.c1": 30,
    "pSD.d": 180,
    "pSD.d1": 30,
    "pSD.i": 300,
    "pSD.j": 300,
    "pSD.k": 250000,
    "pSD.n": 180,
    "EXTB.a": 310,
    "EXTB.c": 310,
    "Sal.a": 420,
    "Sal.c": 200,
    "Sal.d": 200,
    "Sal.e": 200,
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.c": 70,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Cnt.f": 110,
    "Cnt.g1": 90,
    "Cnt.g2": 90,
    "Rppd.a": 500,
    "Rppd.b": 180,
    "Rppd.c": 200,
    "Rppd.d": 180,
    "Rppd.e": 500,
    "M1.a": 160,
    "M1.b": 180,
    "M1.c": 0,
    "M1.c1": 50,
    "M1.d": 90000,
    "M1.e": 220,
    "M1.e.w": 300,
    "M1.e.run": 1000,
    "M1.f": 600,
    "M1.f.w": 10000,
    "M1.f.run": 10000,
    "V1.a": 190,
    "V1.b": 220,
    "V1.c": 10,
    "V1.c1": 50,
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.c": 5,
    "Mn.c1": 50,
    "Mn.d": 144000,
    "Mn.e": 240,
    "Mn.e.w": 390,
    "Mn.e.run": 1000,
    "Mn.f": 600,
    "Mn.f.w": 10000,
    "Mn.f.run": 10000,
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.c": 5,
    "Vn.c1": 50,
    "TV1.a": 420,
    "TV1.b": 420,
    "TV1.c": 100,
    "TV1.d": 420,
    "TM1.a": 1640,
    "TM1.b": 1640,
    "TV2.a": 900,
    "TV2.b": 1060,
    "TV2.c": 500,
    "TV2.d": 500,
    "TM2.a": 2000,
    "TM2.b": 2000,
    "TM2.bR": 5000,
    "TM2.bR.w": 5000,
    "TM2.bR.run": 50000,
    "MIM.a": 1140,
    "MIM.b": 600,
    "MIM.c": 600,
    "MIM.d": 360,
    "MIM.e": 600,
    "MIM.f": 1300000,
    "MIM.g": 5625000000,
    "LU.b": 20000,
}

# smallest drawn size of each device, with the rule that sets it
DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "w_min": ("Act.a", 150), "l_min": ("Gat.a1", 130)},
    "pmos": {"model": "sg13_lv_pmos", "w_min": ("Act.a", 150), "l_min": ("Gat.a2", 130)},
}

TAPS = {"ptap": "pSD", "ntap": None}

# Each via stack cut, and each contact, with its width, spacing and the enclosures below and above.
CUT_RULES = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.c", "M1.c"),
    "Via1": ("V1.a", "V1.b", "V1.c", "Vn.c"),
    "Via2": ("Vn.a", "Vn.b", "Vn.c", "Vn.c"),
    "Via3": ("Vn.a", "Vn.b", "Vn.c", "Vn.c"),
    "Via4": ("Vn.a", "Vn.b", "Vn.c", "Vn.c"),
    "TopVia1": ("TV1.a", "TV1.b", "TV1.c", "TV1.d"),
}

TAP_WIDTH = 300

# Routing layers: width, spacing and area rules, and preferred direction.
ROUTING = {
    "Metal1": ("M1.a", "M1.b", "M1.d", "vertical"),
    "Metal2": ("Mn.a", "Mn.b", "Mn.d", "horizontal"),
    "Metal3": ("Mn.a", "Mn.b", "Mn.d", "vertical"),
    "Metal4": ("Mn.a", "Mn.b", "Mn.d", "horizontal"),
    "Metal5": ("Mn.a", "Mn.b", "Mn.d", "vertical"),
    "TopMetal1": ("TM1.a", "TM1.b", "TM1.a2", "horizontal"),
}
# TopMetal1 has no area rule; its square of minimum width stands in.
RULES["TM1.a2"] = RULES["TM1.a"] * RULES["TM1.a"]

# Via stack cuts between adjacent routing layers: cut size, and the enclosure by
# the layer below and the layer above, on every side and on one pair of opposite sides.
VIAS = {
    ("Metal1", "Metal2"): ("Via1", "V1.a", ("V1.c", "V1.c1"), ("Vn.c", "Vn.c1")),
    ("Metal2", "Metal3"): ("Via2", "Vn.a", ("Vn.c", "Vn.c1"), ("Vn.c", "Vn.c1")),
    ("Metal3", "Metal4"): ("Via3", "Vn.a", ("Vn.c", "Vn.c1"), ("Vn.c", "Vn.c1")),
    ("Metal4", "Metal5"): ("Via4", "Vn.a", ("Vn.c", "Vn.c1"), ("Vn.c", "Vn.c1")),
    ("Metal5", "TopMetal1"): ("TopVia1", "TV1.a", ("TV1.c", "TV1.c"), ("TV1.d", "TV1.d")),
}

# Conductors joined through cuts, for extraction: (lower, cut, upper).
CONNECTIONS = [
    ("GatPoly", "Cont", "Metal1"),
    ("Activ", "Cont", "Metal1"),
    ("Metal1", "Via1", "Metal2"),
    ("Metal2", "Via2", "Metal3"),
    ("Metal3", "Via3", "Metal4"),
    ("Metal4", "Via4", "Metal5"),
    ("Metal5", "TopVia1", "TopMetal1"),
]

# MOS recognition: a gate is GatPoly over Activ. nSD is derived, so an NMOS is a gate outside pSD.
GATE_LAYERS = ("GatPoly", "Activ")
MOS_LAYERS = {
    "nmos": {"implant": None, "exclude": "pSD", "well": None},
    "pmos": {"implant": "pSD", "exclude": None, "well": "NWell"},
}

# Devices that a guard ring must enclose, each where two layers overlap (gates, resistor bodies).
RING_DEVICES = [("GatPoly", "Activ"), ("PolyRes", "GatPoly")]

# A guard ring in layer order from the tap up, each a continuous layer or a row of cuts.
RING_LAYERS = [("Activ", "continuous"), ("Cont", "cuts"), ("Metal1", "continuous")]

# Layers and rules that the primitives ask for by their part in a cell.
ROLES = {
    "metal1": "Metal1",
    "metal2": "Metal2",
    "spine": "Metal3",
    "local": "Metal1",
    "well": "NWell",
}
ROLE_RULES = {
    "diffusion_space": "Act.b",
    "nmos_implant_enclosure": None,
    "pmos_implant_enclosure": "pSD.i",
    "well_enclosure": "NW.c",
    "tap_well_enclosure": "NW.e",
}

# Instance sizes in the kit's cards are in metres, so the netlists give them in um with a suffix.
SIZE_SUFFIX = "u"


def _box(layout, cell, layer, box):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def contact_column(layout, cell, x_center, y0, y1):
    """Cont and Metal1 over a strip of Activ from y0 to y1; returns the Metal1 box."""
    r = RULES
    half = r["Cnt.a"] // 2
    cuts = _row(y0, y1, r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"], r["Cnt.c"])
    for y in cuts:
        _box(layout, cell, "Cont", db.Box(x_center - half, y, x_center + half, y + r["Cnt.a"]))
    metal = db.Box(x_center - half, cuts[0] - r["M1.c1"], x_center + half, cuts[-1] + r["Cnt.a"] + r["M1.c1"])
    metal = _grown_to_area(metal, r["M1.d"], along_x=False)
    _box(layout, cell, "Metal1", metal)
    return metal


def draw_mos(layout, kind, w, l, fingers, name=None):
    """An sg13_lv_nmos or sg13_lv_pmos of `fingers` gates of W `w` and L `l` (nm) on one Activ.

    Activ starts at (0, 0). Columns alternate source and drain from the left. The
    gates join in a GatPoly bar above the Activ, contacted on Metal1.
    """
    spec = DEVICES[kind]
    r = RULES
    cell = layout.create_cell(name or f"{kind}_w{w}_l{l}_f{fingers}")

    # Activ, with square pads under the contacts of a finger too narrow to hold one.
    # A gate runs past the pads above the channel, so there it keeps Gat.d from them.
    pad = r["Cnt.a"] + 2 * r["Cnt.c"]
    end = r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"]
    inner = 2 * r["Cnt.f"] + r["Cnt.a"]
    if w < pad:
        end = max(end, pad + r["Gat.d"])
        inner = max(inner, pad + 2 * r["Gat.d"])
    width = 2 * end + fingers * l + (fingers - 1) * inner
    diffusion = db.Box(0, 0, width, w)
    _box(layout, cell, "Activ", diffusion)
    column_x = [end - inner // 2 + index * (l + inner) for index in range(fingers + 1)]
    contacted = max(w, pad)
    if w < pad:
        for x in column_x:
            _box(layout, cell, "Activ", db.Box(x - pad // 2, 0, x + pad // 2, pad))
    activ = db.Box(0, 0, width, contacted)
    if kind == "pmos":
        _box(layout, cell, "pSD", activ.enlarged(r["pSD.i"], r["pSD.i"]))
        _box(layout, cell, "NWell", activ.enlarged(r["NW.c"], r["NW.c"]))

    # source and drain columns
    terminals = {"s": [], "d": [], "g": []}
    for index, x in enumerate(column_x):
        metal = contact_column(layout, cell, x, 0, contacted)
        terminals["s" if index % 2 == 0 else "d"].append(metal)
    column_top = max(box.top for box in terminals["s"] + terminals["d"])

    # gates and GatPoly bar
    gate_x = [end + index * (l + inner) for index in range(fingers)]
    gates = [(x, x + l, -r["Gat.c"]) for x in gate_x]
    terminals["g"].append(gate_bar(layout, cell, gates, contacted, column_top))

    return Device(cell, kind, spec["model"], w, l, fingers, terminals, diffusion, gate_x)


def gate_bar(layout, cell, gates, activ_top, column_top):
    """GatPoly from each gate (left, right, bottom) up to a bar above the Activ, whose
    contacts sit a Metal1 space above the source and drain columns; returns the bar's Metal1."""
    r = RULES
    cut_bottom = max(activ_top + r["Cnt.e"], column_top + r["M1.b"])
    cut_bottom = -(-cut_bottom // GRID) * GRID
    bar_bottom = cut_bottom - r["Cnt.d"]
    bar_height = r["Cnt.a"] + 2 * r["Cnt.d"]
    bar_left, bar_right = gates[0][0], gates[-1][1]
    minimum_bar = r["Cnt.a"] + 2 * r["Cnt.d"]
    if bar_right - bar_left < minimum_bar:
        grow = (minimum_bar - (bar_right - bar_left) + 2 * GRID - 1) // (2 * GRID) * GRID
        bar_left -= grow
        bar_right += grow
    for left, right, bottom in gates:
        if bottom < bar_bottom:
            _box(layout, cell, "GatPoly", db.Box(left, bottom, right, bar_bottom))
    _box(layout, cell, "GatPoly", db.Box(bar_left, bar_bottom, bar_right, bar_bottom + bar_height))

    # gate contacts
    cut_top = cut_bottom + r["Cnt.a"]
    cuts = _row(bar_left, bar_right, r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"], r["Cnt.d"])
    for x in cuts:
        _box(layout, cell, "Cont", db.Box(x, cut_bottom, x + r["Cnt.a"], cut_top))
    gate_metal = db.Box(cuts[0] - r["M1.c1"], cut_bottom, cuts[-1] + r["Cnt.a"] + r["M1.c1"], cut_top)
    gate_metal = _grown_to_area(gate_metal, r["M1.d"], along_x=True)
    _box(layout, cell, "Metal1", gate_metal)
    return gate_metal


def draw_tap(layout, cell, kind, box):
    """A tap rectangle of Activ, contacted on Metal1 over its whole length."""
    r = RULES
    _box(layout, cell, "Activ", box)
    if TAPS[kind]:
        _box(layout, cell, TAPS[kind], box.enlarged(r["pSD.c1"], r["pSD.c1"]))
    _box(layout, cell, "Metal1", box)
    horizontal = box.width() >= box.height()
    along = (box.left, box.right) if horizontal else (box.bottom, box.top)
    across = (box.bottom, box.top) if horizontal else (box.left, box.right)
    size = r["Cnt.a"]
    c = _row(across[0], across[1], size, size, r["Cnt.c"])[0]
    # Ends keep Cnt.b from the contacts of a ring's corner square, which sit Cnt.c inside its edge.
    margin = max(r["Cnt.c"], r["Cnt.b"] - r["Cnt.c"])
    for a in _row(along[0], along[1], size, size + r["Cnt.b"], margin):
        cut = db.Box(a, c, a + size, c + size) if horizontal else db.Box(c, a, c + size, a + size)
        _box(layout, cell, "Cont", cut)


# Poly resistor

# rppd: p+ GatPoly under SalBlock, any width from Rppd.a. The heads hold one row of
# Cont exactly Rppd.c from the SalBlock edge, as the kit's PCell places them.
RESISTOR = {"model": "rppd", "w_min": ("Rppd.a", RULES["Rppd.a"]), "l_min": ("Rppd.e", RULES["Rppd.e"])}


def check_resistor(w, l):
    for label, value, (rule, minimum) in (("W", w, RESISTOR["w_min"]), ("L", l, RESISTOR["l_min"])):
        if value < minimum:
            raise KitError(f"resistor {label} {value / 1000:g} um is under the {NAME} minimum of {minimum / 1000:g} um ({rule})")


def resistor_model(w):
    return RESISTOR["model"]


def resistor_parameters(w, l):
    return f"w={w / 1000:g}{SIZE_SUFFIX} l={l / 1000:g}{SIZE_SUFFIX} b=0"


def resistor_ohms(w, l):
    """R at the typical corner and 27 C from the card: rsh_rppd of 260 ohm/sq over W + 0.006 um (xw),
    and rzspec of 35 ohm um at each end."""
    w_um, l_um = w / 1000, l / 1000
    return 260 * l_um / (w_um + 0.006) + 2 * 35 / w_um


def draw_resistor(layout, w, l, name=None):
    """An rppd of width `w` and SalBlock length `l` (nm), body from (0, 0) up."""
    r = RULES
    cell = layout.create_cell(name or f"rppd_w{w}_l{l}")

    # body and heads
    head = r["Rppd.c"] + r["Cnt.a"] + r["Cnt.d"]
    body = db.Box(0, 0, w, l)
    poly = db.Box(0, -head, w, l + head)
    _box(layout, cell, "GatPoly", poly)
    _box(layout, cell, "PolyRes", body)
    _box(layout, cell, "SalBlock", body.enlarged(r["Sal.c"], 0))

    # implant and EXTBlock over the whole poly, which Magic leaves out of its own GDS
    _box(layout, cell, "pSD", poly.enlarged(r["Rppd.b"], r["Rppd.b"]))
    extblock = poly.enlarged(r["Sal.c"], r["Rppd.d"])
    _box(layout, cell, "EXTBlock", extblock)

    # one row of Cont and Metal1 on each head
    terminals = {}
    for terminal, bottom in (("r0", -r["Rppd.c"] - r["Cnt.a"]), ("r1", l + r["Rppd.c"])):
        top = bottom + r["Cnt.a"]
        cuts = _row(0, w, r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"], r["Cnt.d"])
        for x in cuts:
            _box(layout, cell, "Cont", db.Box(x, bottom, x + r["Cnt.a"], top))
        metal = db.Box(cuts[0] - r["M1.c1"], bottom, cuts[-1] + r["Cnt.a"] + r["M1.c1"], top)
        metal = _grown_to_area(metal, r["M1.d"], along_x=False)
        _box(layout, cell, "Metal1", metal)
        terminals[terminal] = [metal]

    # The ring's pSD, which reaches pSD.c1 past its Activ, keeps EXTB.c from EXTBlock.
    clear = r["EXTB.c"] + r["pSD.c1"]
    ring_inner = extblock.enlarged(clear, clear) + cell.bbox()
    return PolyResistor(cell, RESISTOR["model"], w, l, terminals, body, poly, ring_inner)


# MIM capacitor

# cap_cmim as capacitors_mod.lib gives it at cap_typ: C = CJ w l + CJSW 2 (w + l),
# with CJ 1.5 fF/um2 (cap_carea) and CJSW 0.04 fF/um, w and l in um.
MIM = {"model": "cap_cmim", "area_ff_um2": 1.5, "perimeter_ff_um": 0.04, "w_min": ("MIM.a", RULES["MIM.a"]),
       "area_min": ("MIM.f", RULES["MIM.f"]),
       "area_max": ("MIM.g", RULES["MIM.g"])}

# TopMetal1 stays 0.35 um inside the MIM edge, as the kit's cmim PCell draws it at
# its default size. Under 2.34 um that plate would break TM1.a, so there it is
# TM1.a wide and centred, and below 1.64 um it overhangs the MIM onto the Metal5 margin.
MIM_TOP_INSET = 350

# The array's plates and the rules that space them: the plate layers, the space
# between units, the wide-metal spaces beside a top plate, the gap from a unit
# to the cut that ties a dummy's plates, that cut's size and the bottom plate's width.
# A tie's TopMetal1 landing is TM1.a wide, so its cut stands MIM.e plus the
# landing's overhang off the MIM.
MIM_ARRAY = {"bottom": "Metal5", "top": "TopMetal1", "space": ("MIM.b",), "wide_space": (),
             "tie_gap": (RULES["MIM.e"] + (RULES["TM1.a"] - RULES["TV1.a"]) // 2,), "tie_cut": ("TV1.a",),
             "bottom_width": ("Mn.a",)}


def mim_capacitance(w, l):
    """Capacitance in fF of a MIM of w by l (nm) at the typical corner."""
    return MIM["area_ff_um2"] * w * l / 1e6 + MIM["perimeter_ff_um"] * 2 * (w + l) / 1e3


def draw_mim(layout, w, l, name=None):
    """A cap_cmim of MIM w by l (nm) from (0, 0), Vmim over the whole top plate."""
    r = RULES
    cell = layout.create_cell(name or f"cap_cmim_w{w}_l{l}")
    mim = db.Box(0, 0, w, l)
    _box(layout, cell, "MIM", mim)
    bottom = mim.enlarged(r["MIM.c"], r["MIM.c"])
    _box(layout, cell, "Metal5", bottom)

    # top plate and its contacts
    inset_x, inset_y = (min(MIM_TOP_INSET, (side - r["TM1.a"]) // (2 * GRID) * GRID) for side in (w, l))
    top = mim.enlarged(-inset_x, -inset_y)
    _box(layout, cell, "TopMetal1", top)
    size = r["TV1.a"]
    pitch = size + r["TV1.b"]
    columns = _row(0, w, size, pitch, max(r["MIM.d"], inset_x + r["TV1.d"]))
    rows = _row(0, l, size, pitch, max(r["MIM.d"], inset_y + r["TV1.d"]))
    if not columns or not rows:
        raise KitError(f"a MIM of {w / 1000:g} by {l / 1000:g} um has no room for a Vmim (MIM.h)")
    for x in columns:
        for y in rows:
            _box(layout, cell, "Vmim", db.Box(x, y, x + size, y + size))

    return MimCap(cell, MIM["model"], w, l, {"top": [top], "bottom": [bottom]}, mim)
