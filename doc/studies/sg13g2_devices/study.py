#!/usr/bin/env python3
"""SG13G2 devices of our own drawing against the SG13_dev PCells: build, sign off, extract, simulate, tabulate."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import types
from pathlib import Path

import klayout.db as db

from onepair import Kit, KitError, netlist
from onepair.kits import sg13g2_pcell
from onepair.kits.sg13g2 import RULES
from onepair.primitives.mim import Mim

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "study_sg13g2_devices"
DOC = ROOT / "doc" / "sg13g2_devices.md"
SCRIPT = "doc/studies/sg13g2_devices/study.py"
COMMAND = "make study-sg13g2-devices"
KIT = "ihp-sg13g2"
DRAWINGS = ("own", "pcell")

# W per finger, L (um) and fingers
MOS_GRID = [
    (0.15, 0.13, 1),
    (0.15, 0.13, 4),
    (0.2, 0.5, 2),
    (0.3, 0.13, 1),
    (0.5, 0.13, 2),
    (1.0, 0.13, 1),
    (1.0, 1.0, 3),
    (0.6, 10.0, 1),
    (2.0, 0.5, 4),
    (2.0, 2.0, 1),
    (5.0, 0.13, 2),
    (5.0, 5.0, 1),
    (10.0, 1.0, 2),
    (10.0, 10.0, 1),
]
# the least area that MIM.a and MIM.f allow, a middle size and a large one
CAP_GRID = [(1.14, 1.145), (8.0, 8.0), (30.0, 30.0)]

BIAS_V = 0.6
FREQUENCY = 1e6

# cross-checks: one MOS and one cmim of our own drawing, and how far the second value may be off
CHECK_MOS = (2.0, 0.5, 4)
CHECK_CAP = (8.0, 8.0)
SIMULATION_LIMIT = 0.05
GEOMETRY_LIMIT = 0.01
# a triangle of 10 mV each side of the bias, 10 mV per 50 ns
RAMP_V = 0.01
RAMP_SECONDS = 50e-9
RAMP_STEPS = 50
EPSILON_0 = 8.8541878128e-12
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class StudyError(Exception):
    pass


def um(value):
    return f"{value:g}".replace(".", "p")


class Device:
    def __init__(self, kind, w, l, fingers=1):
        self.kind = kind
        self.w = w
        self.l = l
        self.fingers = fingers

    @property
    def is_mos(self):
        return self.kind in ("nmos", "pmos")

    def cell(self, drawing):
        if self.is_mos:
            return f"{self.kind}_w{um(self.w)}_l{um(self.l)}_f{self.fingers}_{drawing}"
        return f"cmim_w{um(self.w)}_l{um(self.l)}_{drawing}"

    def label(self):
        if self.is_mos:
            return f"{self.fingers} × {self.w:g} / {self.l:g}"
        return f"{self.w:g} × {self.l:g}"

    def command(self, drawing):
        """The onepair command line that builds this device, as the tables name it."""
        output = f"build/study_sg13g2_devices/{self.cell(drawing)}.gds"
        if self.is_mos:
            words = ["mos", "--kit", KIT, "--device", self.kind, "--w", f"{self.w:g}", "--l", f"{self.l:g}",
                     "--fingers", str(self.fingers)]
        else:
            words = ["mim", "--kit", KIT, "--w", f"{self.w:g}", "--l", f"{self.l:g}"]
        if drawing == "pcell":
            words += ["--devices", "pcell"]
        return words + ["-o", output]

    def ports(self):
        return "d g s b" if self.is_mos else "top bot"

    def refused(self, drawing):
        """The reason onepair refuses to build this device, or None."""
        try:
            kit = Kit(KIT, devices=drawing)
            if self.is_mos:
                kit.check_size(self.kind, round(self.w * 1000), round(self.l * 1000))
                if drawing == "pcell":
                    sg13g2_pcell.check_mos(self.kind, round(self.w * 1000), round(self.l * 1000), self.fingers)
            else:
                Mim(kit, w=self.w, l=self.l, name=self.cell(drawing)).build()
        except KitError as error:
            return str(error)
        return None


def grid():
    devices = [Device(kind, w, l, fingers) for kind in ("nmos", "pmos") for w, l, fingers in MOS_GRID]
    return devices + [Device("cmim", w, l) for w, l in CAP_GRID]


def run(words, what, cwd=ROOT, environment=None, allowed=(0,)):
    result = subprocess.run(words, cwd=cwd, capture_output=True, text=True, env=environment)
    if result.returncode not in allowed:
        raise StudyError(f"{what} exited {result.returncode}: {(result.stdout + result.stderr)[-1500:]}")
    return result


# building

def build(devices):
    """Every device both ways; returns the cells that onepair refused, which were placed as the kit draws them."""
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    placed = {}
    for device in devices:
        for drawing in DRAWINGS:
            reason = device.refused(drawing)
            if reason is None:
                run([sys.executable, "-m", "onepair", *device.command(drawing)], f"onepair for {device.cell(drawing)}")
            elif drawing == "pcell" and not device.is_mos:
                place_raw_cmim(device)
                placed[device.cell(drawing)] = reason
            else:
                raise StudyError(f"onepair refuses {device.cell(drawing)}: {reason}")
    return placed


def place_raw_cmim(device):
    """The cmim exactly as SG13_dev draws it, where onepair refuses the PCell, to show why.

    Only the drawer changes, so pins, cell names and the schematic are those of `onepair mim`.
    """
    kit = Kit(KIT, devices="pcell")
    kit.drawer = types.SimpleNamespace(draw_mim=sg13g2_pcell.place_mim)
    cell = device.cell("pcell")
    Mim(kit, w=device.w, l=device.l, name=cell).build().write(str(BUILD / f"{cell}.gds"))
    netlist.write(netlist.mim(kit, device.w, device.l, cell), str(BUILD / f"{cell}.spice"),
                  f"{cell}: SG13_dev cmim as the PCell draws it, written by {SCRIPT}")


def outline(device, drawing):
    """Width and height in um of the device cell inside the built GDS."""
    layout = db.Layout()
    layout.read(str(BUILD / f"{device.cell(drawing)}.gds"))
    cell = layout.cell(f"{device.cell(drawing)}_device")
    if cell is None:
        raise StudyError(f"{device.cell(drawing)}.gds has no device cell")
    box = cell.dbbox()
    return box.width(), box.height()


# signoff

def config_path(drawing):
    return ROOT / "signoff" / f"study_sg13g2_devices_{drawing}.toml"


def write_config(devices, drawing):
    cells = [device.cell(drawing) for device in devices]
    lines = ['include = "signoff/prims_sg13g2.limits.toml"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
             'layout = "build/study_sg13g2_devices/{cell}.gds"',
             'schematic = "build/study_sg13g2_devices/{cell}.spice"']
    for device in devices:
        lines += ["", "[[cell]]", f'name = "{device.cell(drawing)}"', f'ports = "{device.ports()}"']
    path = config_path(drawing)
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff(devices, drawing, timings):
    config = write_config(devices, drawing).relative_to(ROOT)
    start = time.monotonic()
    run(["signoff", "run", str(config), "--only", "drc,lvs"], f"signoff run {config}", allowed=(0, 1))
    timings[f"signoff run, {drawing}"] = time.monotonic() - start
    report_path = ROOT / "build" / "signoff" / config.stem / "report.json"
    report = json.loads(report_path.read_text())
    if report.get("verdict") not in ("PARTIAL", "FAIL"):
        raise StudyError(f"signoff run {config} ended {report.get('verdict')}")

    start = time.monotonic()
    result = run(["signoff", "extract", str(config)], f"signoff extract {config}", allowed=(0, 1))
    timings[f"signoff extract, {drawing}"] = time.monotonic() - start
    return report, result.stdout + result.stderr


def verdicts(report, cell):
    found = {}
    for check in ("drc", "lvs"):
        items = [item for item in report["checks"].get(check, {}).get("items", [])
                 if item["name"] == cell or item["name"].startswith(cell + "/")]
        if not items:
            raise StudyError(f"signoff reported no {check} item for {cell}")
        failed = [item["name"].split("/", 1)[-1] for item in items if item["status"] != "pass"]
        found[check] = "pass" if not failed else "fail (" + ", ".join(failed) + ")"
    return found


# extracted netlists

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text)
    if not match:
        raise StudyError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1)


def extracted_path(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def extracted(cell):
    path = extracted_path(cell)
    if not path.is_file():
        raise StudyError(f"signoff extract wrote no {path.relative_to(ROOT)}")
    devices = []
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices.append({"nodes": nodes[:-1], "model": nodes[-1],
                        **{key: number(value) for key, value in parameters.items() if key in ("w", "l", "ad", "as", "pd", "ps")}})
    if not devices:
        raise StudyError(f"{path.relative_to(ROOT)} holds no device")
    return path, devices


def mos_geometry(devices):
    """Per-finger W and L, and the junction areas and perimeters on the drain and source nets."""
    widths = sorted({round(device["w"] * 1e6, 4) for device in devices})
    lengths = sorted({round(device["l"] * 1e6, 4) for device in devices})
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for device in devices:
        first, _, third, _ = device["nodes"]
        for net, area, perimeter in ((first, "ad", "pd"), (third, "as", "ps")):
            if net not in ("d", "s"):
                raise StudyError(f"extracted device on net {net}")
            totals["ad" if net == "d" else "as"] += device[area] * 1e12
            totals["pd" if net == "d" else "ps"] += device[perimeter] * 1e6
    return {"count": len(devices), "w": widths, "l": lengths, **totals}


# ngspice

def spice_folder(cell):
    folder = BUILD / "spice" / cell
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = models / "osdi" / name
        if not path.is_file():
            raise StudyError(f"no OSDI model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder, models / "models"


def ngspice(cell, deck, names):
    folder, _ = spice_folder(cell)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = run(["ngspice", "-b", "deck.sp"], f"ngspice on {cell}", cwd=folder, environment=environment)
    values = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
        if not match:
            raise StudyError(f"ngspice printed no {name} for {cell}")
        values[name] = float(match.group(1))
    return values


def mos_deck(title, netlist, cell, sources, control):
    _, models = spice_folder(cell)
    lines = [f"* SG13G2 device study: {title}", f".lib {models}/cornerMOSlv.lib mos_tt", f".include {netlist}",
             ".temp 27"]
    lines += [f"V{node} {node} 0 {value}" for node, value in sources.items()]
    lines += [f"Xdut d g s b {cell}", ".control", control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_mos(device, cell, netlist):
    sign = 1 if device.kind == "nmos" else -1
    sources = {"d": sign * BIAS_V, "g": f"{sign * BIAS_V} ac 1", "s": 0, "b": 0}
    control = f"""
op
let id_ua = {-sign} * 1e6 * i(vd)
echo "id_ua = $&id_ua"
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let cgg_ff = -1e15 * imag(i(vg)) / (2 * pi * {FREQUENCY:g})
echo "cgg_ff = $&cgg_ff"
alter vg acmag=0
alter vd acmag=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let cdd_ff = -1e15 * imag(i(vd)) / (2 * pi * {FREQUENCY:g})
echo "cdd_ff = $&cdd_ff"
"""
    deck = mos_deck(f"{cell} at |VGS| = |VDS| = {BIAS_V} V, VBS 0, tt, 27 C", netlist, cell, sources, control)
    values = ngspice(cell, deck, ["id_ua", "cgg_ff", "cdd_ff"])
    if min(values.values()) <= 0:
        raise StudyError(f"{cell}: a current or capacitance is not positive: {values}")
    return values


def simulate_cap(cell, netlist):
    _, models = spice_folder(cell)
    deck = f"""* SG13G2 device study: {cell}, capacitance from top to bot at cap_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
.temp 27
Vt top 0 0 ac 1
Vb bot 0 0
Xdut top bot {cell}
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_ff = 1e15 * imag(i(vb)) / (2 * pi * {FREQUENCY:g})
echo "c_ff = $&c_ff"
.endc
.end
"""
    values = ngspice(cell, deck, ["c_ff"])
    if values["c_ff"] <= 0:
        raise StudyError(f"{cell}: capacitance is not positive")
    return values


# cross-checks

def column_lengths():
    """Lengths in nm along the channel of an end column and an inner column of our own drawing, W from 0.3 um."""
    r = RULES
    return r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"], r["Cnt.a"] + 2 * r["Cnt.f"]


def hand_junctions(w, fingers):
    """AD, AS (um²), PD and PS (um) of our own MOS of W per finger `w` (nm), each as (value, working).

    A column of length z adds z W of area and 2 (z + W) of perimeter, the edge along the gate included.
    Sources take the even columns from the left.
    """
    r = RULES
    if w < r["Cnt.a"] + 2 * r["Cnt.c"] or fingers < 1:
        raise StudyError(f"no hand figure for the junctions of {fingers} fingers of W {w / 1000:g} um")
    outer, inner = (length / 1000 for length in column_lengths())
    width = w / 1000
    columns = {"d": [], "s": []}
    for index in range(fingers + 1):
        columns["s" if index % 2 == 0 else "d"].append(outer if index in (0, fingers) else inner)

    found = {}
    for terminal, area, perimeter in (("d", "ad", "pd"), ("s", "as", "ps")):
        counts = [(columns[terminal].count(length), length) for length in (outer, inner) if length in columns[terminal]]
        lengths = " + ".join(f"{count} × {length:g}" if count > 1 else f"{length:g}" for count, length in counts)
        found[area] = (sum(count * length for count, length in counts) * width,
                       f"({lengths}) × {width:g}" if len(counts) > 1 else f"{lengths} × {width:g}")
        found[perimeter] = (sum(2 * count * (length + width) for count, length in counts),
                            " + ".join(f"{2 * count} × ({length:g} + {width:g})" for count, length in counts))
    return {name: found[name] for name in ("ad", "as", "pd", "ps")}


def hand_outline(w, l, fingers):
    """Width and height (um) of our own nmos device cell from the rules that set them, each as (value, working).

    The width is the Activ. The height runs from the gate's Gat.c below the Activ to the top of the gate
    bar, whose contacts sit Cnt.e above the Activ or M1.b above the centred contact columns, whichever is higher.
    """
    r = RULES
    if w < r["Cnt.a"] + 2 * r["Cnt.c"] or fingers < 1:
        raise StudyError(f"no hand figure for the outline of {fingers} fingers of W {w / 1000:g} um")
    outer, inner = column_lengths()
    width = 2 * outer + fingers * l + (fingers - 1) * inner

    pitch = r["Cnt.a"] + r["Cnt.b"]
    count = (w - 2 * r["Cnt.c"] - r["Cnt.a"]) // pitch + 1
    slack = w - 2 * r["Cnt.c"] - (count - 1) * pitch - r["Cnt.a"]
    column_top = w - r["Cnt.c"] - slack / 2 + r["M1.c1"]
    rise = max(r["Cnt.e"], column_top + r["M1.b"] - w)
    height = r["Gat.c"] + w + rise + r["Cnt.a"] + r["Cnt.d"]
    return ((width / 1000, f"2 × {outer / 1000:g} + {fingers} × {l / 1000:g} + {fingers - 1} × {inner / 1000:g}"),
            (height / 1000, " + ".join(f"{value / 1000:g}" for value in (r["Gat.c"], w, rise, r["Cnt.a"], r["Cnt.d"]))))


def schematic_current(device, cell):
    """ID (uA) of the schematic netlist at the study's bias, with no extraction."""
    sign = 1 if device.kind == "nmos" else -1
    netlist = BUILD / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"no schematic {netlist.relative_to(ROOT)}")
    sources = {"d": sign * BIAS_V, "g": sign * BIAS_V, "s": 0, "b": 0}
    control = f"""
op
let id_ua = {-sign} * 1e6 * i(vd)
echo "id_ua = $&id_ua"
"""
    deck = mos_deck(f"{cell} schematic at |VGS| = |VDS| = {BIAS_V} V, VBS 0, tt, 27 C", netlist, cell, sources, control)
    return ngspice(f"{cell}_schematic", deck, ["id_ua"])["id_ua"]


def ramp_capacitance(device, cell, netlist, node):
    """Cgg (node g) or Cdd (node d) in fF from a slow triangle ramp on that node, the other held at the bias.

    The ramp passes the bias once going up and once coming down, where the currents differ by 2 C dV/dt
    and the DC current (ID or gate leakage) cancels. The PWL corners at those two passes force time points there.
    """
    sign = 1 if device.kind == "nmos" else -1
    bias = sign * BIAS_V
    low, high, step = bias - RAMP_V, bias + RAMP_V, RAMP_SECONDS
    corners = [(0, low), (step, low), (2 * step, bias), (3 * step, high), (4 * step, bias), (5 * step, low)]
    ramp = "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in corners) + ")"
    sources = {"d": bias, "g": bias, "s": 0, "b": 0}
    sources[node] = ramp
    tick = step / RAMP_STEPS
    current = f"v{node}#branch"
    control = f"""
option method=gear reltol=1e-6 abstol=1e-15
tran {tick:g} {5 * step:g} 0 {tick:g}
linearize {current}
let t_up = time[{2 * RAMP_STEPS}]
let t_down = time[{4 * RAMP_STEPS}]
let c_ff = -1e15 * ({current}[{2 * RAMP_STEPS}] - {current}[{4 * RAMP_STEPS}]) / (2 * {RAMP_V / step:g})
echo "t_up = $&t_up"
echo "t_down = $&t_down"
echo "c_ff = $&c_ff"
"""
    deck = mos_deck(f"{cell}, C{node}{node} from a ramp of {RAMP_V * 1000:g} mV per {step * 1e9:g} ns on {node} at "
                    f"|VGS| = |VDS| = {BIAS_V} V, tt, 27 C", netlist, cell, sources, control)
    values = ngspice(f"{cell}_ramp_{node}", deck, ["t_up", "t_down", "c_ff"])
    for name, expected in (("t_up", 2 * step), ("t_down", 4 * step)):
        if abs(values[name] - expected) > tick / 100:
            raise StudyError(f"{cell}: the ramp's {name} sample is at {values[name]:g} s, not {expected:g} s")
    return values["c_ff"]


def models_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def card_value(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise StudyError(f"the card gives no {what}")
    return float(match.group(1))


def oxide_capacitance(kind, models=None):
    """Cox in fF/um² from the card's toxo and epsroxo at tt, with the toxo it used in nm."""
    models = models or models_folder()
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    corners = (models / "cornerMOSlv.lib").read_text()
    toxo = card_value(parameters, rf"toxo\s*=\s*'([-+0-9.eE]+)\s*\*\s*sg13g2_lv_{kind}_toxo'", f"toxo for {kind}")
    epsilon = card_value(parameters, r"epsroxo\s*=\s*([-+0-9.eE]+)", "epsroxo")
    tt = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    if not tt:
        raise StudyError("the card has no mos_tt section")
    factor = card_value(tt.group(1), rf"sg13g2_lv_{kind}_toxo\s*=\s*([-+0-9.eE]+)", f"the tt toxo factor for {kind}")
    thickness = toxo * factor
    if thickness <= 0 or epsilon <= 0:
        raise StudyError(f"the card's toxo {thickness:g} m or epsroxo {epsilon:g} is not positive")
    return epsilon * EPSILON_0 / thickness * 1e3, thickness * 1e9, epsilon


def card_mim(models=None):
    """The cmim's area (fF/um²) and perimeter (fF/um) coefficients at cap_typ, as the card gives them."""
    models = models or models_folder()
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    if not typical:
        raise StudyError("the card has no cap_typ section")
    area = card_value(typical.group(1), r"\.param\s+cap_carea\s*=\s*([-+0-9.eE]+)\s*$", "cap_carea at cap_typ")
    model = (models / "capacitors_mod.lib").read_text()
    perimeter = card_value(model, r"^\.model\s+cmim_core\s+C\s*\(.*?CJSW=([-+0-9.eE]+)", "CJSW of cmim_core")
    if area <= 0 or perimeter <= 0:
        raise StudyError(f"the card's cmim coefficients {area:g} and {perimeter:g} are not positive")
    return area * 1e15, perimeter * 1e15


def difference(study, second):
    """(study - second) / second, refusing a second value that is not a positive number."""
    if not (math.isfinite(study) and math.isfinite(second)) or second <= 0:
        raise StudyError(f"cannot compare {study!r} with {second!r}")
    return (study - second) / second


def signed_percent(fraction):
    text = f"{fraction * 100:+.3f} %"
    return text[1:] if float(text[:-2]) == 0 else text


def agreement(figure, study, second, how, limit, digits=4):
    """One table row comparing two figures, missed when they differ by more than `limit` either way."""
    off = difference(study, second)
    return {"figure": figure, "study": f"{study:.{digits}g}", "second": f"{second:.{digits}g}", "how": how,
            "difference": signed_percent(off), "limit": f"± {limit * 100:g} %", "miss": abs(off) > limit}


def ceiling(figure, study, bound, how):
    """One table row holding a figure under a bound, missed at or over it."""
    ratio = difference(study, bound) + 1
    return {"figure": figure, "study": f"{study:.4g}", "second": f"{bound:.4g}", "how": how,
            "difference": f"ratio {ratio:.3f}", "limit": "under 1", "miss": not ratio < 1}


def cross_checks(rows):
    """The one-point checks of each figure that signoff does not re-simulate, as table rows."""
    found = {(device.kind, device.w, device.l, device.fingers, drawing): (device, row) for device, drawing, row in rows}
    w, l, fingers = CHECK_MOS
    checks = []
    for kind in ("nmos", "pmos"):
        key = (kind, w, l, fingers, "own")
        if key not in found or found[key][1].get("missing") or "geometry" not in found[key][1]:
            raise StudyError(f"no extracted {kind} {fingers} × {w:g} / {l:g} to cross-check")
        device, row = found[key]
        cell = device.cell("own")
        size = f"{kind} {device.label()}"

        # junctions and outline in closed form, nmos only
        if kind == "nmos":
            for name, (value, working) in hand_junctions(round(w * 1000), fingers).items():
                unit = "um²" if name.startswith("a") else "um"
                checks.append(agreement(f"{name.upper()} ({unit}), {size}", row["geometry"][name], value,
                                        f"in closed form, {working}", GEOMETRY_LIMIT))
            for name, drawn, (value, working) in zip(("width", "height"), row["outline"],
                                                     hand_outline(round(w * 1000), round(l * 1000), fingers)):
                checks.append(agreement(f"Outline {name} (um), {size}", drawn, value, f"in closed form, {working}",
                                        GEOMETRY_LIMIT))

        # ID, Cgg and Cdd by a second simulation, and Cgg under Cox W L
        netlist = extracted_path(cell)
        checks.append(agreement(f"ID (uA), {size}", row["id_ua"], schematic_current(device, cell),
                                "ngspice op on the schematic netlist, no extraction", SIMULATION_LIMIT))
        ramp = f"± {RAMP_V * 1000:g} mV about the bias at {RAMP_V / RAMP_SECONDS * 1e-6:g} mV/ns"
        checks.append(agreement(f"Cgg (fF), {size}", row["cgg_ff"], ramp_capacitance(device, cell, netlist, "g"),
                                f"transient on the extracted netlist, gate ramped {ramp}", SIMULATION_LIMIT))
        cox, toxo, epsilon = oxide_capacitance(kind)
        total_w = w * fingers
        checks.append(ceiling(f"Cgg (fF) under Cox W L, {size}", row["cgg_ff"], cox * total_w * l,
                              f"Cox W L, {cox:.4g} fF/um² × {total_w:g} × {l:g}, from toxo {toxo:.5g} nm "
                              f"and εr {epsilon:g} in the card"))
        checks.append(agreement(f"Cdd (fF), {size}", row["cdd_ff"], ramp_capacitance(device, cell, netlist, "d"),
                                f"transient on the extracted netlist, drain ramped {ramp}", SIMULATION_LIMIT))

    # cmim against the card's coefficients
    w, l = CHECK_CAP
    key = ("cmim", w, l, 1, "own")
    if key not in found or found[key][1].get("missing"):
        raise StudyError(f"no extracted cmim {w:g} × {l:g} to cross-check")
    device, row = found[key]
    area, perimeter = card_mim()
    hand = area * w * l + perimeter * 2 * (w + l)
    working = f"{area:g} × {w:g} × {l:g} + {perimeter:g} × 2 × ({w:g} + {l:g})"
    card = Kit(KIT).mim_capacitance(round(w * 1000), round(l * 1000))
    checks.append(agreement(f"cmim card C (fF), {device.label()}", card, hand,
                            f"in closed form from the card's CJ and CJSW, {working}", GEOMETRY_LIMIT, digits=5))
    checks.append(agreement(f"cmim C (fF), {device.label()}, own", row["c_ff"], hand,
                            f"in closed form from the card's CJ and CJSW, {working}", SIMULATION_LIMIT, digits=5))
    return checks


# tables

def sizes(values):
    return "/".join(f"{value:g}" for value in values)


def mos_table(kind, rows, stamp):
    lines = [f"Generated by `{COMMAND}` ({SCRIPT}) at {stamp}. Each device was built by "
             f"`onepair mos --kit {KIT} --device {kind} --w W --l L --fingers F`, with `--devices pcell` for the PCell rows. "
             f"Size is fingers × W / L and W is fingers × W per finger, all in um, with areas in um², perimeters "
             f"and outline in um, and ID, Cgg and Cdd at |VGS| = |VDS| = {BIAS_V} V, tt, 27 C.", "",
             "| Size | Drawing | W | L | AD | AS | PD | PS | Outline | ID (uA) | Cgg (fF) | Cdd (fF) | DRC | LVS |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for device, drawing, row in rows:
        if device.kind != kind:
            continue
        width, height = row["outline"]
        if row.get("missing"):
            lines.append(f"| {device.label()} | {drawing} | no extraction | | | | | | {width:g} × {height:g} | | | "
                         f"| {row['drc']} | {row['lvs']} |")
            continue
        geometry = row["geometry"]
        lines.append(
            f"| {device.label()} | {drawing} | {geometry['count']} × {sizes(geometry['w'])} | {sizes(geometry['l'])} "
            f"| {geometry['ad']:.4g} | {geometry['as']:.4g} | {geometry['pd']:.4g} | {geometry['ps']:.4g} "
            f"| {width:g} × {height:g} | {row['id_ua']:.4g} | {row['cgg_ff']:.4g} | {row['cdd_ff']:.4g} "
            f"| {row['drc']} | {row['lvs']} |")
    return "\n".join(lines)


def cap_table(rows, stamp, placed):
    raw = "".join(f" onepair refuses the PCell row {cell} ({reason}), so the study placed that PCell as the kit draws it."
                  for cell, reason in placed.items())
    lines = [f"Generated by `{COMMAND}` ({SCRIPT}) at {stamp}. Each device was built by "
             f"`onepair mim --kit {KIT} --w W --l L`, with `--devices pcell` for the PCell rows.{raw} "
             "Sizes and outline in um, C from top to bot in fF at cap_typ with the wiring extracted, "
             "against the card's area and perimeter figure.", "",
             "| Size | Drawing | Extracted W × L | Outline | C (fF) | Card (fF) | DRC | LVS |",
             "|---|---|---|---|---|---|---|---|"]
    for device, drawing, row in rows:
        if device.is_mos:
            continue
        width, height = row["outline"]
        card = Kit(KIT).mim_capacitance(round(device.w * 1000), round(device.l * 1000))
        size, capacitance = ("no extraction", "") if row.get("missing") else (row["size"], f"{row['c_ff']:.5g}")
        shown = f"{drawing}, placed" if device.cell(drawing) in placed else drawing
        lines.append(f"| {device.label()} | {shown} | {size} | {width:g} × {height:g} | {capacitance} "
                     f"| {card:.5g} | {row['drc']} | {row['lvs']} |")
    return "\n".join(lines)


def timing_table(timings, stamp):
    lines = [f"Generated by `{COMMAND}` ({SCRIPT}) at {stamp}, on two cores.", "", "| Step | Seconds |", "|---|---|"]
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in timings.items()]
    return "\n".join(lines)


def check_table(checks, stamp):
    lines = [f"Generated by `{COMMAND}` ({SCRIPT}) at {stamp}. The difference is the study's value against the "
             "second one, and the study exits non-zero when any row is past its limit.", "",
             "| Figure | Study | Second value | How the second value was got | Difference | Limit |",
             "|---|---|---|---|---|---|"]
    for check in checks:
        miss = " (miss)" if check["miss"] else ""
        lines.append(f"| {check['figure']} | {check['study']} | {check['second']} | {check['how']} "
                     f"| {check['difference']}{miss} | {check['limit']} |")
    return "\n".join(lines)


def replace_block(text, key, table):
    begin, end = f"<!-- generated {key} -->", f"<!-- end generated {key} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise StudyError(f"{DOC.relative_to(ROOT)} has no block for {key}")
    return pattern.sub(lambda _: f"{begin}\n{table}\n{end}", text)


def stamp(allow_dirty):
    commit = run(["git", "rev-parse", "--short", "HEAD"], "git rev-parse").stdout.strip()
    # The tables land in the document itself, so its own changes do not count.
    status = run(["git", "status", "--porcelain", "--untracked-files=no"], "git status").stdout
    changed = [line for line in status.splitlines() if line[3:] != str(DOC.relative_to(ROOT))]
    if changed and not allow_dirty:
        raise StudyError("the worktree has uncommitted changes, so no commit would name these figures")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--allow-dirty", action="store_true", help="run on uncommitted sources, which the captions then say")
    options.add_argument("--keep-configs", action="store_true", help="leave the scratch signoff configurations in signoff/")
    arguments = options.parse_args(argv)
    os.chdir(ROOT)
    if not DOC.is_file():
        raise StudyError(f"no {DOC.relative_to(ROOT)}")
    label = stamp(arguments.allow_dirty)
    devices = grid()
    timings = {}

    start = time.monotonic()
    placed = build(devices)
    timings["onepair builds"] = time.monotonic() - start

    rows = []
    try:
        for drawing in DRAWINGS:
            report, _ = signoff(devices, drawing, timings)
            start = time.monotonic()
            for device in devices:
                cell = device.cell(drawing)
                row = {**verdicts(report, cell), "outline": outline(device, drawing)}
                rows.append((device, drawing, row))

                # Magic's netlist is written only for a cell that matches its schematic.
                if row["lvs"] != "pass" and not extracted_path(cell).is_file():
                    row["missing"] = True
                    continue
                netlist, parts = extracted(cell)
                if device.is_mos:
                    row["geometry"] = mos_geometry(parts)
                    row.update(simulate_mos(device, cell, netlist))
                else:
                    row["size"] = "; ".join(f"{part['w'] * 1e6:g} × {part['l'] * 1e6:g}" for part in parts)
                    row.update(simulate_cap(cell, netlist))
            timings[f"ngspice and tables, {drawing}"] = time.monotonic() - start
    finally:
        if not arguments.keep_configs:
            for drawing in DRAWINGS:
                config_path(drawing).unlink(missing_ok=True)

    rows.sort(key=lambda entry: (devices.index(entry[0]), DRAWINGS.index(entry[1])))
    start = time.monotonic()
    checks = cross_checks(rows)
    timings["cross-checks"] = time.monotonic() - start

    text = DOC.read_text()
    text = replace_block(text, "nmos", mos_table("nmos", rows, label))
    text = replace_block(text, "pmos", mos_table("pmos", rows, label))
    text = replace_block(text, "cmim", cap_table(rows, label, placed))
    text = replace_block(text, "checks", check_table(checks, label))
    text = replace_block(text, "timing", timing_table(timings, label))
    DOC.write_text(text)
    for step, seconds in timings.items():
        print(f"{step}: {seconds:.0f} s")
    missed = [check for check in checks if check["miss"]]
    for check in missed:
        print(f"study: cross-check miss: {check['figure']} is {check['study']} against {check['second']} "
              f"({check['how']}), {check['difference']} past {check['limit']}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"study: error: {error}", file=sys.stderr)
        sys.exit(1)
