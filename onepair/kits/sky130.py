"""SKY130 (sky130A) layer map, rule values and device drawing."""

from functools import partial

import klayout.db as db

from . import drawing
from .drawing import Device, MimCap, PolyResistor
from .errors import KitError
from .sky130_models import MODEL_RANGES

NAME = "sky130"
GRID = 5
_row = partial(drawing.row, grid=GRID)
_grown_to_area = partial(drawing.grown_to_area, grid=GRID)

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# pin shape and label text on each routing layer
PIN_LAYERS = {
    "li1": ((67, 16), (67, 5)),
    "met1": ((68, 16), (68, 5)),
    "met2": ((69, 16), (69, 5)),
    "met3": ((70, 16), (70, 5)),
    "met4": ((71, 16), (71, 5)),
}

METALS = ("li1", "met1", "met2", "met3", "met4")
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# Rule values in nm (areas in nm2), named as in the SKY130 periphery rules.
RULES = {
    "difftap.1": 150,
    "difftap.2": 420,
    "difftap.3": 270,
    "difftap.8": 180,
    "difftap.9": 340,
    "difftap.10": 180,
    "difftap.11": 130,
    "nwell.1": 840,
    "nwell.2a": 1270,
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,
    "poly.7": 250,
    "poly.8": 130,
    "npc.1": 270,
    "npc.2": 270,
    "nsd.1": 380,
    "nsd.2": 380,
    "nsd.5a": 125,
    "psd.1": 380,
    "psd.2": 380,
    "psd.5a": 125,
    "licon.1": 170,
    "licon.2": 170,
    "licon.4": 90,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,
    "licon.8": 50,
    "licon.8a": 80,
    "licon.11": 55,
    "licon.14": 190,
    "licon.15": 100,
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "li.6": 56100,
    "ct.1": 170,
    "ct.2": 190,
    "ct.4": 0,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "m3.6": 240000,
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,
    "via3.5": 90,
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,
    "m4.4a": 240000,
    "poly.9": 480,
    "licon.1b": 190,
    "licon.1c": 2000,
    "licon.2c": 510,
    "rpm.1a": 1270,
    "rpm.1b": 350,
    "rpm.1c": 690,
    "rpm.1d": 1410,
    "rpm.1e": 2850,
    "rpm.1f": 5730,
    "rpm.3": 200,
    "rpm.4": 110,
    "rpm.5": 95,
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.3": 140,
    "capm.4": 140,
    "capm.5": 140,
    "capm.8": 140,
    "capm.11": 1340,
    "m4.5a": 400,
    "m4.5b": 400,
}

# smallest drawn size of each device, with the rule that sets it
DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "w_min": ("difftap.2", 420), "l_min": ("poly.1a", 150)},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "w_min": ("difftap.2", 420), "l_min": ("poly.1a", 150)},
    "nmos_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w_min": ("difftap.2", 420), "l_min": ("poly.1a", 150),
                 "drawn": False},
}

TAPS = {"ptap": "psdm", "ntap": "nsdm"}

# Each via stack cut with its width, spacing and the enclosures below and above.
CUT_RULES = {
    "licon": ("licon.1", "licon.2", "licon.5a", "li.5"),
    "mcon": ("ct.1", "ct.2", "m1.4", "m1.4"),
    "via": ("via.1a", "via.2", "via.4a", "m2.4"),
    "via2": ("via2.1a", "via2.2", "via2.4", "m3.4"),
    "via3": ("via3.1", "via3.2", "via3.4", "m4.3"),
}

TAP_WIDTH = 410

# Poly resistor

# sky130_fd_pr__res_high_po at its fixed widths: the width rule, the model and the
# number of slotted licons that each head must hold (rpm.1g to rpm.1k).
RESISTOR_WIDTHS = {
    RULES["rpm.1b"]: ("rpm.1b", "sky130_fd_pr__res_high_po_0p35", 1),
    RULES["rpm.1c"]: ("rpm.1c", "sky130_fd_pr__res_high_po_0p69", 1),
    RULES["rpm.1d"]: ("rpm.1d", "sky130_fd_pr__res_high_po_1p41", 2),
    RULES["rpm.1e"]: ("rpm.1e", "sky130_fd_pr__res_high_po_2p85", 4),
    RULES["rpm.1f"]: ("rpm.1f", "sky130_fd_pr__res_high_po_5p73", 8),
}

# Magic takes the contact heads 80 nm into POLYRES at each end and wants the body
# left between them at least rpm.1b long, so L (the POLYRES length) starts there.
RESISTOR_L_MIN = ("rpm.1b + 2 x licon.8a", RULES["rpm.1b"] + 2 * RULES["licon.8a"])


def check_resistor(w, l):
    if w not in RESISTOR_WIDTHS:
        allowed = ", ".join(f"{width / 1000:g}" for width in sorted(RESISTOR_WIDTHS))
        raise KitError(f"resistor W {w / 1000:g} um is not one of the fixed widths {allowed} um "
                       f"({RESISTOR_WIDTHS[min(RESISTOR_WIDTHS)][0]} to {RESISTOR_WIDTHS[max(RESISTOR_WIDTHS)][0]})")
    rule, minimum = RESISTOR_L_MIN
    if l < minimum:
        raise KitError(f"resistor L {l / 1000:g} um is under the {NAME} minimum of {minimum / 1000:g} um ({rule})")


def resistor_model(w):
    return RESISTOR_WIDTHS[w][1]


def resistor_parameters(w, l):
    return f"l={l / 1000:g}"


def resistor_ohms(w, l):
    """R at the typical corner and 27 C from the card: sw_sky130_fd_pr__res_high_po_rs of 325 ohm/sq
    (combined/continuous/parameters_res_nom.spice) and one head of 345.8 ohm/sq over 1 um by W + 0.156 um."""
    w_um, l_um = w / 1000, l / 1000
    return 325 * l_um / w_um + 345.8 / (w_um + 0.156)


def draw_resistor(layout, w, l, name=None):
    """A res_high_po of width `w` and POLYRES length `l` (nm), body from (0, 0) up.

    Each head holds its slotted licons from the POLYRES edge outwards, which is
    where Magic expects the contact to start.
    """
    r = RULES
    _, model, slots = RESISTOR_WIDTHS[w]
    cell = layout.create_cell(name or f"res_high_po_w{w}_l{l}")

    # body and heads
    head = r["licon.1c"] + r["licon.8a"]
    body = db.Box(0, 0, w, l)
    poly = db.Box(0, -head, w, l + head)
    _box(layout, cell, "poly", poly)
    _box(layout, cell, "polyres", body)

    # implants around the whole poly
    _box(layout, cell, "psdm", poly.enlarged(r["rpm.4"], r["rpm.4"]))
    _box(layout, cell, "npc", poly.enlarged(r["rpm.5"], r["rpm.5"]))
    rpm = poly.enlarged(r["rpm.3"], r["rpm.3"])
    if rpm.width() < r["rpm.1a"]:
        grow = (r["rpm.1a"] - rpm.width() + 2 * GRID - 1) // (2 * GRID) * GRID
        rpm = rpm.enlarged(grow, 0)
    _box(layout, cell, "rpm", rpm)

    # slotted licons, li1, mcon and met1 on each head
    used = slots * r["licon.1b"] + (slots - 1) * r["licon.2c"]
    first = (w - used) // 2 // GRID * GRID
    columns = [first + index * (r["licon.1b"] + r["licon.2c"]) for index in range(slots)]
    terminals = {}
    for terminal, bottom in (("r0", -r["licon.1c"]), ("r1", l)):
        top = bottom + r["licon.1c"]
        for x in columns:
            _box(layout, cell, "licon", db.Box(x, bottom, x + r["licon.1b"], top))
        li = db.Box(columns[0], bottom, columns[-1] + r["licon.1b"], top).enlarged(r["li.5"], r["li.5"])
        _box(layout, cell, "li1", li)
        mcon_pitch = r["ct.1"] + r["ct.2"]
        for x in _row(li.left, li.right, r["ct.1"], mcon_pitch, r["m1.5"]):
            for y in _row(li.bottom, li.top, r["ct.1"], mcon_pitch, r["m1.5"]):
                _box(layout, cell, "mcon", db.Box(x, y, x + r["ct.1"], y + r["ct.1"]))
        _box(layout, cell, "met1", li)
        terminals[terminal] = [li]

    # The ring's implant stays psd.2 clear of the resistor's and outside RPM.
    clear = poly.enlarged(r["rpm.4"], r["rpm.4"]).enlarged(r["psd.2"], r["psd.2"])
    ring_inner = (clear + cell.bbox()).enlarged(r["psd.5a"], r["psd.5a"])
    return PolyResistor(cell, model, w, l, terminals, body, poly, ring_inner)


# Routing layers: width, spacing and area rules, and preferred direction.
ROUTING = {
    "li1": ("li.1", "li.3", "li.6", "vertical"),
    "met1": ("m1.1", "m1.2", "m1.6", "vertical"),
    "met2": ("m2.1", "m2.2", "m2.6", "horizontal"),
    "met3": ("m3.1", "m3.2", "m3.6", "vertical"),
    "met4": ("m4.1", "m4.2", "m4.4a", "horizontal"),
}

# Via stack cuts between adjacent routing layers: cut size, and the enclosure by
# the layer below and the layer above, on every side and on one pair of opposite sides.
VIAS = {
    ("li1", "met1"): ("mcon", "ct.1", ("ct.4", "ct.4"), ("m1.4", "m1.5")),
    ("met1", "met2"): ("via", "via.1a", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    ("met2", "met3"): ("via2", "via2.1a", ("via2.4", "via2.5"), ("m3.4", "m3.4")),
    ("met3", "met4"): ("via3", "via3.1", ("via3.4", "via3.5"), ("m4.3", "m4.3")),
}

# Conductors joined through cuts, for extraction: (lower, cut, upper).
CONNECTIONS = [
    ("poly", "licon", "li1"),
    ("diff", "licon", "li1"),
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
]

# MOS recognition: a gate is poly over diff, typed by its implant and well.
GATE_LAYERS = ("poly", "diff")
MOS_LAYERS = {
    "nmos": {"implant": "nsdm", "well": None},
    "pmos": {"implant": "psdm", "well": "nwell"},
}

# Devices that a guard ring must enclose, each where two layers overlap (gates, resistor bodies).
RING_DEVICES = [("poly", "diff"), ("polyres", "poly")]

# A guard ring in layer order from the tap up, each a continuous layer or a row of cuts.
RING_LAYERS = [("tap", "continuous"), ("licon", "cuts"), ("li1", "continuous"), ("mcon", "cuts"), ("met1", "continuous")]


def _box(layout, cell, layer, box):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def contact_column(layout, cell, x_center, y0, y1):
    """licon, li1, mcon and met1 over a strip of diffusion or tap from y0 to y1.

    Returns the met1 box.
    """
    r = RULES
    half = r["licon.1"] // 2
    licon_pitch = r["licon.1"] + r["licon.2"]
    licons = _row(y0, y1, r["licon.1"], licon_pitch, r["licon.5a"])
    for y in licons:
        _box(layout, cell, "licon", db.Box(x_center - half, y, x_center + half, y + r["licon.1"]))
    li = db.Box(x_center - half, licons[0] - r["li.5"], x_center + half, licons[-1] + r["licon.1"] + r["li.5"])
    _box(layout, cell, "li1", li)
    mcon_pitch = r["ct.1"] + r["ct.2"]
    mcons = _row(li.bottom, li.top, r["ct.1"], mcon_pitch, 0)
    for y in mcons:
        _box(layout, cell, "mcon", db.Box(x_center - half, y, x_center + half, y + r["ct.1"]))
    metal_half = r["via.1a"] // 2 + r["via.4a"]
    metal = db.Box(x_center - metal_half, mcons[0] - r["m1.5"], x_center + metal_half, mcons[-1] + r["ct.1"] + r["m1.5"])
    metal = _grown_to_area(metal, r["m1.6"], along_x=False)
    _box(layout, cell, "met1", metal)
    return metal


def draw_mos(layout, kind, w, l, fingers, name=None):
    """A MOS of `fingers` gates of W `w` and L `l` (nm) on one diffusion.

    Diffusion starts at (0, 0). Columns alternate source and drain from the left.
    The gates join in a poly bar above the diffusion, contacted up to met1.
    """
    spec = DEVICES[kind]
    if not spec.get("drawn", True):
        raise KitError(f"device '{kind}' ({spec['model']}) is offered to schematics only; its layout is not drawn yet")
    r = RULES
    cell = layout.create_cell(name or f"{kind}_w{w}_l{l}_f{fingers}")
    implant = "nsdm" if kind == "nmos" else "psdm"

    contact_gap = r["licon.11"]
    end = contact_gap + r["licon.1"] + r["licon.5c"]
    inner = 2 * contact_gap + r["licon.1"]
    width = 2 * end + fingers * l + (fingers - 1) * inner
    diffusion = db.Box(0, 0, width, w)
    _box(layout, cell, "diff", diffusion)
    _box(layout, cell, implant, diffusion.enlarged(r["nsd.5a"], r["nsd.5a"]))
    if kind == "pmos":
        _box(layout, cell, "nwell", diffusion.enlarged(r["difftap.8"], r["difftap.8"]))

    # gates and poly bar
    gate_x = [end + index * (l + inner) for index in range(fingers)]
    bar_bottom = w + 200
    bar_height = r["licon.1"] + 2 * r["licon.8a"]
    bar_left, bar_right = gate_x[0], gate_x[-1] + l
    minimum_bar = r["licon.1"] + 2 * r["li.5"] + 2 * GRID
    if bar_right - bar_left < minimum_bar:
        grow = (minimum_bar - (bar_right - bar_left) + 2 * GRID - 1) // (2 * GRID) * GRID
        bar_left -= grow
        bar_right += grow
    for x in gate_x:
        _box(layout, cell, "poly", db.Box(x, -r["poly.8"], x + l, bar_bottom))
    bar = db.Box(bar_left, bar_bottom, bar_right, bar_bottom + bar_height)
    _box(layout, cell, "poly", bar)

    # gate contacts
    cut_bottom = bar_bottom + r["licon.8a"]
    cut_top = cut_bottom + r["licon.1"]
    licons = _row(bar_left, bar_right, r["licon.1"], r["licon.1"] + r["licon.2"], r["li.5"])
    for x in licons:
        _box(layout, cell, "licon", db.Box(x, cut_bottom, x + r["licon.1"], cut_top))
    enclosure = r["licon.15"]
    _box(layout, cell, "npc", db.Box(licons[0] - enclosure, cut_bottom - enclosure, licons[-1] + r["licon.1"] + enclosure, cut_top + enclosure))
    li_bar = db.Box(bar_left, cut_bottom, bar_right, cut_top)
    _box(layout, cell, "li1", li_bar)
    mcons = _row(bar_left, bar_right, r["ct.1"], r["ct.1"] + r["ct.2"], 0)
    for x in mcons:
        _box(layout, cell, "mcon", db.Box(x, cut_bottom, x + r["ct.1"], cut_top))
    gate_metal = db.Box(mcons[0] - r["m1.5"], cut_bottom - r["m1.4"], mcons[-1] + r["ct.1"] + r["m1.5"], cut_top + r["m1.4"])
    gate_metal = _grown_to_area(gate_metal, r["m1.6"], along_x=True)
    _box(layout, cell, "met1", gate_metal)

    # source and drain columns
    terminals = {"s": [], "d": [], "g": [gate_metal]}
    column_x = r["licon.5c"] + r["licon.1"] // 2
    for index in range(fingers + 1):
        x = column_x + index * (l + inner)
        metal = contact_column(layout, cell, x, 0, w)
        terminals["s" if index % 2 == 0 else "d"].append(metal)

    return Device(cell, kind, spec["model"], w, l, fingers, terminals, diffusion, gate_x)


def draw_tap(layout, cell, kind, box):
    """A tap rectangle contacted up to met1 over its whole length."""
    r = RULES
    _box(layout, cell, "tap", box)
    _box(layout, cell, TAPS[kind], box.enlarged(r["nsd.5a"], r["nsd.5a"]))
    _box(layout, cell, "li1", box)
    _box(layout, cell, "met1", box)
    horizontal = box.width() >= box.height()
    along = (box.left, box.right) if horizontal else (box.bottom, box.top)
    across = (box.bottom, box.top) if horizontal else (box.left, box.right)
    cut_across = _row(across[0], across[1], r["licon.1"], r["licon.1"], r["licon.5a"])[:1]
    for layer, size, pitch in (("licon", r["licon.1"], r["licon.1"] + r["licon.2"]), ("mcon", r["ct.1"], r["ct.1"] + r["ct.2"])):
        for a in _row(along[0], along[1], size, pitch, r["licon.7"]):
            c = cut_across[0]
            cut = db.Box(a, c, a + size, c + size) if horizontal else db.Box(c, a, c + size, a + size)
            _box(layout, cell, layer, cut)


# MIM capacitor

# sky130_fd_pr__cap_mim_m3_1 as the combined models give it at tt
# (libs.tech/combined/continuous/models_capacitors.spice with parameters_cap_nom.spice):
# C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), w and l in um.
# The dw term is the card's perimeter part, 0.15 fF for each um of perimeter.
MIM = {"model": "sky130_fd_pr__cap_mim_m3_1", "area_ff_um2": 2.0, "dw_nm": 150, "w_min": ("capm.1", RULES["capm.1"]),
       "area_min": None,
       "area_max": None}

# The array's plates and the rules that space them: the plate layers, the space
# between units, the wide-metal spaces beside a top plate, the gap from a unit
# to the cut that ties a dummy's plates, that cut's size and the bottom plate's width.
MIM_ARRAY = {"bottom": "met3", "top": "met4", "space": ("capm.2a",), "wide_space": ("m4.5a", "m4.5b"),
             "tie_gap": ("capm.5",), "tie_cut": ("via3.1",), "bottom_width": ("m3.1",)}


def mim_capacitance(w, l):
    """Capacitance in fF of a MIM of w by l (nm) at tt."""
    grow = MIM["dw_nm"]
    return MIM["area_ff_um2"] * (w + grow) * (l + grow) / 1e6


def draw_mim(layout, w, l, name=None):
    """A cap_mim_m3_1 of capm w by l (nm) from (0, 0), via3 over the whole top plate."""
    r = RULES
    cell = layout.create_cell(name or f"cap_mim_w{w}_l{l}")
    capm = db.Box(0, 0, w, l)
    _box(layout, cell, "capm", capm)
    bottom = capm.enlarged(r["capm.3"], r["capm.3"])
    _box(layout, cell, "met3", bottom)

    # top plate contacts
    size = r["via3.1"]
    pitch = size + r["via3.2"]
    for x in _row(0, w, size, pitch, r["capm.4"]):
        for y in _row(0, l, size, pitch, r["capm.4"]):
            _box(layout, cell, "via3", db.Box(x, y, x + size, y + size))
    inset = r["capm.4"] - r["m4.3"]
    top = capm.enlarged(-inset, -inset)
    _box(layout, cell, "met4", top)

    return MimCap(cell, MIM["model"], w, l, {"top": [top], "bottom": [bottom]}, capm)

# Layers and rules that the primitives ask for by their part in a cell.
ROLES = {
    "metal1": "met1",
    "metal2": "met2",
    "spine": "met1",
    "local": "li1",
    "well": "nwell",
}
ROLE_RULES = {
    "diffusion_space": "difftap.3",
    "nmos_implant_enclosure": "nsd.5a",
    "pmos_implant_enclosure": "nsd.5a",
    "well_enclosure": "difftap.8",
    "tap_well_enclosure": "difftap.10",
}
# Instance sizes in the kit's cards are in um, with no suffix.
SIZE_SUFFIX = ""
