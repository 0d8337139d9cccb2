#!/usr/bin/env python3
"""Corner spread of the bias reference: each variant tuned to 4 uA at tt, then run at every corner."""

import argparse
import concurrent.futures
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from onepair import Kit, revision, spice  # noqa: E402
import variants  # noqa: E402

BUILD = ROOT / "build" / "bias_spread"
BENCHES = ROOT / "benches"
BENCH_FILES = ("bias_bench.py", "ref.sp", "startup.sp", "bias_load_sky130.sp", "bias_load_sg13g2.sp")
BENCH = BUILD / "benches" / "bias_bench.py"
SUPPLY_CONTROL = HERE / "supply.sp"
COMMAND = "PYTHONPATH=. .venv/bin/python doc/studies/bias_spread/study.py"
DESIGN_UA = 4.0
TOLERANCE = 0.002

# At most three ngspice runs at once, since other flows share the machine.
RUNS_AT_ONCE = 3
TASKS = 8
SLOTS = threading.BoundedSemaphore(RUNS_AT_ONCE)

# name, process, supply, temperature and resistor corner of signoff's four corners and slow-cold
CORNERS = {
    "sky130": [
        ("tt", "tt", 1.8, 27, "typ"),
        ("slow", "ss", 1.62, 125, "high"),
        ("fast", "ff", 1.98, -40, "low"),
        ("fast_hot", "ff", 1.98, 125, "low"),
        ("slow_cold", "ss", 1.62, -40, "high"),
    ],
    "ihp-sg13g2": [
        ("tt", "tt", 1.2, 27, "typ"),
        ("slow", "ss", 1.08, 125, "wcs"),
        ("fast", "ff", 1.32, -40, "bcs"),
        ("fast_hot", "ff", 1.32, 125, "bcs"),
        ("slow_cold", "ss", 1.08, -40, "wcs"),
    ],
}

# resistor against transistor crossings, outside the row
CROSSINGS = {
    "sky130": [("ss_low_r_hot", "ss", 1.98, 125, "low"), ("ff_high_r_cold", "ff", 1.62, -40, "high")],
    "ihp-sg13g2": [("ss_low_r_hot", "ss", 1.32, 125, "bcs"), ("ff_high_r_cold", "ff", 1.08, -40, "wcs")],
}

# one factor away from tt at a time
FACTORS = {
    "sky130": [("cold", "tt", 1.8, -40, "typ"), ("hot", "tt", 1.8, 125, "typ"), ("r_low", "tt", 1.8, 27, "low"),
               ("r_high", "tt", 1.8, 27, "high"), ("mos_ff", "ff", 1.8, 27, "typ"), ("mos_ss", "ss", 1.8, 27, "typ"),
               ("vdd_high", "tt", 1.98, 27, "typ"), ("vdd_low", "tt", 1.62, 27, "typ")],
    "ihp-sg13g2": [("cold", "tt", 1.2, -40, "typ"), ("hot", "tt", 1.2, 125, "typ"), ("r_low", "tt", 1.2, 27, "bcs"),
                   ("r_high", "tt", 1.2, 27, "wcs"), ("mos_ff", "ff", 1.2, 27, "typ"), ("mos_ss", "ss", 1.2, 27, "typ"),
                   ("vdd_high", "tt", 1.32, 27, "typ"), ("vdd_low", "tt", 1.08, 27, "typ")],
}

# inner nodes whose voltage the supply deck prints where the schematic has them
NODES = ("p", "n1", "cd", "cg", "cq")
# current of one finger of the CTAT mirror's output, by kit
CTAT_FINGER = {"sky130": "@m.xrun.xdut.xctat_mirror_b1.m{model}[id]", "ihp-sg13g2": "@n.xrun.xdut.xctat_mirror_b1.n{model}[ids]"}

# resistor types measured alone, W as in the variants, and their resistor corner names
RESISTOR_TYPES = {"sky130": ["high_po", "xhigh_po", "generic_nd"], "ihp-sg13g2": ["rppd", "rsil"]}
RESISTOR_CORNERS = {"sky130": ("low", "high"), "ihp-sg13g2": ("bcs", "wcs")}

# attempt 1, share of the resistance at tt in the second type
MIX_SECOND = {"sky130": "xhigh_po", "ihp-sg13g2": "rsil"}
MIX_SHARES = {"sky130": [0.25, 0.5, 0.75, 1.0], "ihp-sg13g2": [0.25, 0.5, 0.75, 0.9, 1.0]}

# attempt 2, R2 against the core's resistor, and the CTAT mirror's W, L and device
FOLLOWER_RATIOS = {"sky130": [4, 5, 6, 7, 8], "ihp-sg13g2": [2, 2.25, 2.5, 2.75, 3]}
FOLLOWER_MIRROR = {"sky130": (2, 2, "pmos_lvt"), "ihp-sg13g2": (1, 2, "pmos")}
FOLLOWER_PLAIN_PMOS = {"sky130": (2, 2, "pmos")}
FOLLOWER_START = 2.0

# attempt 3, the core's resistor of another type where the kit has one
SINGLE = {"sky130": "generic_nd"}


class RunError(Exception):
    pass


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", flush=True)


def corner_row(kit_name, name):
    for row in CORNERS[kit_name] + CROSSINGS[kit_name] + FACTORS[kit_name]:
        if row[0] == name:
            return row
    raise KeyError(name)


def ngspice(command, folder, environment, timeout):
    with SLOTS:
        try:
            return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RunError(f"{' '.join(command)} ran past {timeout} s in {folder}") from None


def run_bench(bench, kit_name, text, corner_name, folder, supply=False, timeout=1800):
    """Figures of one bench run on the schematic `text` at one corner, in its own folder."""
    kit = Kit(kit_name)
    _, process, vdd, temp, res = corner_row(kit_name, corner_name)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "schematic.spice").write_text(text)
    (folder / "corner.spice").write_text(spice.header(kit, process, temp, vdd, res))
    environment = spice.environment(kit, str(folder))
    environment.update(SIGNOFF_HEADER=str(folder / "corner.spice"), SIGNOFF_NETLIST=str(folder / "schematic.spice"),
                       SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(BENCH), bench, "--kit", kit_name, "--design-ua", f"{DESIGN_UA:g}"]
    result = ngspice(command, folder, environment, timeout)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{bench} at {corner_name} failed in {folder.relative_to(ROOT)}: {result.stderr.strip()[-300:]}")
    figures = spice.figures(result.stdout)

    # supply current on the files that the bench staged
    if supply:
        staged = (folder / "ref.sp").read_text()
        control = SUPPLY_CONTROL.read_text()
        control = control[control.index(".control"):].replace(".endc", "\n".join(probes(kit_name, text) + [".endc"]))
        (folder / "supply.sp").write_text(staged[:staged.index(".control")] + control)
        result = ngspice(["ngspice", "-b", "supply.sp"], folder, environment, timeout)
        (folder / "supply.log").write_text(result.stdout + result.stderr)
        extra = spice.figures(result.stdout)
        if result.returncode != 0 or "supply_ua" not in extra:
            raise RunError(f"supply at {corner_name} failed in {folder.relative_to(ROOT)}")
        figures.update(extra)
    return figures


def probes(kit_name, text):
    """Control lines that print the inner node voltages and the CTAT mirror's output current, where they exist."""
    words = set(text.split())
    lines = []
    for node in NODES:
        if node in words:
            lines += [f"let v_{node}_mv = 1000 * v(xrun.xdut.{node})", f"echo \"v_{node}_mv = $&v_{node}_mv\""]
    for line in text.splitlines():
        if line.startswith("Xctat_mirror_B1 "):
            vector = CTAT_FINGER[kit_name].format(model=line.split()[5])
            copies = sum(1 for other in text.splitlines() if other.startswith("Xctat_mirror_B"))
            lines += [f"let ctat_ua = 1e6 * {copies} * {vector}", "echo \"ctat_ua = $&ctat_ua\""]
    return lines


def tune(variant, kit_name, folder, scale=1.0, steps=10):
    """Resistor scale for the design current at tt, with the segment counts it was found with.

    The first pass lets the segment counts follow the length, the second keeps them fixed, so
    that the current moves smoothly with the scale.
    """
    chains = variants.Chains()

    def measure(scale, step):
        text = variant.text(kit_name, scale, chains)
        return run_bench("ref", kit_name, text, "tt", folder / f"tune{step}")["iref_ua"]

    scale, _ = solve(measure, scale, steps, 0.01)
    chains = variants.Chains(chains.freeze())
    variant.text(kit_name, scale, chains)
    scale, current = solve(lambda scale, step: measure(scale, step + steps), scale, steps, TOLERANCE)
    return scale, chains, current


def solve(measure, scale, steps, tolerance):
    """Scale at which `measure` gives the design current, by secants in log-log with a bracket once there is one."""
    target = math.log(DESIGN_UA)
    points = []
    for step in range(steps):
        current = measure(scale, step)
        if abs(current / DESIGN_UA - 1) < tolerance:
            return scale, current
        points.append((math.log(scale), math.log(current)))
        high = [point for point in points if point[1] > target]
        low = [point for point in points if point[1] < target]
        if high and low:
            first, second = max(high), min(low)
        elif len(points) > 1:
            first, second = points[-2], points[-1]
        else:
            first, second = points[-1], (points[-1][0] + 1, points[-1][1] - 1.3)
        slope = (second[1] - first[1]) / (second[0] - first[0]) if second[0] != first[0] else -1.3
        if not -4 < slope < -0.2:
            slope = -1.3
        scale = math.exp(second[0] + (target - second[1]) / slope)
    raise RunError(f"no scale within {100 * tolerance:g} % of {DESIGN_UA:g} uA at tt in {steps} runs, last {current:.4g} uA")


def geometry(variant, kit_name, scale, text):
    """Device count, MOS gate area and resistor body area (um2) of a schematic, and its resistor lengths."""
    devices = [line for line in text.splitlines() if line.startswith("X")]
    models = set(variants.MODELS[kit_name].values())
    gate = 0.0
    transistors = 0
    for line in devices:
        if models & set(line.split()):
            sizes = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
            gate += float(sizes["w"]) * float(sizes["l"])
            transistors += 1
    lengths = {}
    body = 0.0
    for chain, kind, length in variant.resistors(kit_name, scale):
        lengths[f"{chain}/{kind}"] = round(length, 2)
        body += length * variants.RESISTORS[kind][2]
    return {"devices": len(devices), "transistors": transistors, "resistor_segments": len(devices) - transistors,
            "mos_gate_um2": round(gate, 1), "resistor_body_um2": round(body, 1),
            "resistor_um": lengths}


def corner_names(kit_name, crossings=False):
    return [row[0] for row in (CROSSINGS if crossings else CORNERS)[kit_name]]


def resistor_types(kit_name):
    """Resistance of 20 um of each type at tt and 27 C, and its change in % at -40 C, 125 C and the resistor corners."""
    kit = Kit(kit_name)
    low, high = RESISTOR_CORNERS[kit_name]
    cases = [("typ", 27), ("typ", -40), ("typ", 125), (low, 27), (high, 27)]
    rows = {}
    for kind in RESISTOR_TYPES[kit_name]:
        values = []
        for res, temp in cases:
            folder = BUILD / kit_name / "resistors" / f"{kind}_{res}_{temp:g}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = [f"{kind} alone, 0.1 V across it", spice.header(kit, "tt", temp, None, res).rstrip(),
                    f"Xr a 0 0 {variants.RESISTORS[kind][0].format(l=20)}", "Va a 0 0.1", ".control", "op",
                    "let r_ohm = -0.1 / i(va)", "echo \"r_ohm = $&r_ohm\"", ".endc", ".end", ""]
            (folder / "resistor.sp").write_text("\n".join(deck))
            result = ngspice(["ngspice", "-b", "resistor.sp"], folder, spice.environment(kit, str(folder)), 600)
            figures = spice.figures(result.stdout)
            if result.returncode != 0 or "r_ohm" not in figures:
                raise RunError(f"resistor {kind} at {res}, {temp:g} C failed in {folder.relative_to(ROOT)}")
            values.append(figures["r_ohm"])
        typical = values[0]
        rows[kind] = {"r_20um_ohm": typical, "cold_pct": 100 * (values[1] / typical - 1),
                      "hot_pct": 100 * (values[2] / typical - 1), "r_low_pct": 100 * (values[3] / typical - 1),
                      "r_high_pct": 100 * (values[4] / typical - 1)}
    return rows


def factors(result):
    """Ref bench with one factor away from tt at a time, on the tuned schematic of `result`."""
    kit_name = result["kit"]
    folder = BUILD / kit_name / result["key"]
    text = (folder / "schematic.spice").read_text()
    return {row[0]: run_bench("ref", kit_name, text, row[0], folder / f"factor_{row[0]}") for row in FACTORS[kit_name]}


def evaluate(variant, kit_name, scale=1.0):
    """Tuning and corners of one variant on one kit."""
    folder = BUILD / kit_name / variant.key
    if variant.key == "plain":
        chains = variants.Chains()
        current = None
    else:
        scale, chains, current = tune(variant, kit_name, folder / "tune", scale)
    text = variant.text(kit_name, scale, chains)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schematic.spice").write_text(text)
    figures = {name: run_bench("ref", kit_name, text, name, folder / f"ref_{name}", supply=True)
               for name in corner_names(kit_name)}
    row = [figures[name]["iref_dev_pct"] for name in corner_names(kit_name)]
    log(f"{kit_name} {variant.key}: scale {scale:.4f}, worst {max(row, key=abs):+.1f} %")
    return {"key": variant.key, "title": variant.title, "kit": kit_name, "scale": scale, "tt_tuned_ua": current,
            "worst_pct": max(row, key=abs), "figures": figures, "geometry": geometry(variant, kit_name, scale, text),
            "folder": str(folder.relative_to(ROOT)), "chains": chains.frozen}


def crossings(result):
    """Ref bench at the crossings on the tuned schematic of `result`."""
    kit_name = result["kit"]
    folder = BUILD / kit_name / result["key"]
    text = (folder / "schematic.spice").read_text()
    return {name: run_bench("ref", kit_name, text, name, folder / f"ref_{name}", supply=True)
            for name in corner_names(kit_name, crossings=True)}


def startup(result):
    """Startup bench at every corner on the tuned schematic of `result`."""
    kit_name = result["kit"]
    folder = BUILD / kit_name / result["key"]
    text = (folder / "schematic.spice").read_text()
    figures = {name: run_bench("startup", kit_name, text, name, folder / f"startup_{name}")
               for name in corner_names(kit_name)}
    log(f"{kit_name} {result['key']}: startup run at every corner")
    return figures


def attempts(kit_name):
    """Baseline and sweep points of every attempt on one kit."""
    plans = [("baseline", variants.Plain())]
    for share in MIX_SHARES[kit_name]:
        plans.append(("mix", variants.Mix(f"mix_{share:g}", MIX_SECOND, share)))
    for ratio in FOLLOWER_RATIOS[kit_name]:
        plans.append(("sum", variants.Follower(f"sum_{ratio:g}", {kit_name: ratio}, FOLLOWER_MIRROR)))
    if kit_name in SINGLE:
        plans.append(("single", variants.Single(f"single_{SINGLE[kit_name]}", SINGLE)))
    return plans


def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", output)
    return match.group(1) if match else "unknown"


def snapshot():
    """A copy of the bias benches for this run, so that an edit during the run cannot mix two versions."""
    folder = BENCH.parent
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    digests = {}
    for name in BENCH_FILES:
        shutil.copyfile(BENCHES / name, folder / name)
        digests[name] = hashlib.sha256((folder / name).read_bytes()).hexdigest()[:12]
    return digests


def run(kit_names):
    results = {"commit": revision.describe(ROOT), "ngspice": ngspice_version(), "command": COMMAND, "benches": snapshot(), "kits": {}}
    plain_digests = {kit_name: hashlib.sha256(variants.plain(kit_name).encode()).hexdigest()[:12] for kit_name in kit_names}
    with concurrent.futures.ThreadPoolExecutor(TASKS) as pool:
        # every sweep point of every attempt
        jobs = {}
        for kit_name in kit_names:
            for attempt, variant in attempts(kit_name):
                start = FOLLOWER_START if attempt == "sum" else 1.0
                jobs[(kit_name, attempt, variant.key)] = (variant, pool.submit(evaluate, variant, kit_name, start))
        points = {}
        failures = []
        for (kit_name, attempt, key), (variant, job) in jobs.items():
            try:
                points.setdefault(kit_name, {}).setdefault(attempt, []).append((variant, job.result()))
            except RunError as error:
                failures.append(f"{kit_name} {key}: {error}")
                log(f"failed: {kit_name} {key}: {error}")

        # best point of each attempt, then its crossings and start-up
        chosen = {}
        for kit_name in kit_names:
            for attempt, rows in points.get(kit_name, {}).items():
                if not rows:
                    continue
                variant, best = min(rows, key=lambda pair: abs(pair[1]["worst_pct"]))
                chosen[(kit_name, attempt)] = (variant, best)
        extra = {}
        for (kit_name, attempt), (variant, best) in chosen.items():
            extra[(kit_name, attempt, "crossings")] = pool.submit(crossings, best)
            extra[(kit_name, attempt, "factors")] = pool.submit(factors, best)
            extra[(kit_name, attempt, "startup")] = pool.submit(startup, best)
            if attempt == "sum" and kit_name in FOLLOWER_PLAIN_PMOS:
                ratio = variant.ratio[kit_name]
                plain_pmos = variants.Follower(f"sum_{ratio:g}_pfet", {kit_name: ratio}, FOLLOWER_PLAIN_PMOS)
                extra[(kit_name, "sum_pfet", "evaluate")] = pool.submit(evaluate, plain_pmos, kit_name, best["scale"])
        for kit_name in kit_names:
            extra[(kit_name, "resistors", "types")] = pool.submit(resistor_types, kit_name)
        done = {}
        for key, job in extra.items():
            try:
                done[key] = job.result()
            except RunError as error:
                failures.append(f"{' '.join(key)}: {error}")
                log(f"failed: {' '.join(key)}: {error}")

    for kit_name in kit_names:
        summary = {"sweeps": {}, "rows": {}}
        for attempt, rows in points.get(kit_name, {}).items():
            summary["sweeps"][attempt] = [result for _, result in rows]
            _, best = chosen[(kit_name, attempt)]
            row = dict(best, figures=dict(best["figures"], **done.get((kit_name, attempt, "crossings"), {})))
            row["startup"] = done.get((kit_name, attempt, "startup"))
            row["factors"] = done.get((kit_name, attempt, "factors"))
            summary["rows"][attempt] = row
        if (kit_name, "sum_pfet", "evaluate") in done:
            summary["rows"]["sum_pfet"] = done[(kit_name, "sum_pfet", "evaluate")]
        summary["resistors"] = done.get((kit_name, "resistors", "types"))
        summary["plain_schematic_sha256"] = plain_digests[kit_name]
        results["kits"][kit_name] = summary
    results["failures"] = failures
    return results


def deviation(figures):
    """The deviation in %, or a mark where the operating point put nr under vss, which no running core does."""
    if figures["v_r_mv"] <= 0:
        return f"({figures['iref_dev_pct']:+.0f}, nr at {figures['v_r_mv']:.0f} mV)"
    return f"{figures['iref_dev_pct']:+.1f}"


def table(results):
    """The document's tables, in Markdown."""
    names = corner_names("sky130")
    titles = {"baseline": "Baseline, plain core", "mix": "1, resistor mix", "sum": "2, PTAT plus VGS/R2",
              "sum_pfet": "2 with the core's own PMOS", "single": "3, n+ diffusion resistor"}
    lines = [f"Commit {results['commit']}, ngspice {results['ngspice']}, `{results['command']}`",
             "Benches (sha256, first 12): " + ", ".join(f"{name} {digest}" for name, digest in results["benches"].items()), ""]
    for kit_name, summary in results["kits"].items():
        lines += [f"## {kit_name}", "", "| Attempt | " + " | ".join(names) + " | worst | supply at tt, highest (uA) |",
                  "|---|" + "---|" * (len(names) + 2)]
        for attempt in ("baseline", "mix", "sum", "sum_pfet", "single"):
            row = summary["rows"].get(attempt)
            if not row:
                continue
            cells = [deviation(row["figures"][name]) for name in names]
            highest = max(row["figures"][name]["supply_ua"] for name in names)
            lines.append(f"| {titles[attempt]} | " + " | ".join(cells) +
                         f" | {row['worst_pct']:+.1f} | {row['figures']['tt']['supply_ua']:.1f}, {highest:.1f} |")
        lines += ["", "| Attempt | iref_ua at " + ", ".join(names) + " |", "|---|---|"]
        for attempt, row in summary["rows"].items():
            lines.append(f"| {attempt} | " + ", ".join(f"{row['figures'][name]['iref_ua']:.3f}" for name in names) + " |")
        lines += ["", f"Plain schematic sha256 {summary['plain_schematic_sha256']}", "",
                  "| Attempt | key | scale | tuned tt (uA) | MOS | resistor segments | gate um2 | resistor body um2 | resistors (um) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for attempt, row in summary["rows"].items():
            geometry = row["geometry"]
            tuned = f"{row['tt_tuned_ua']:.4f}" if row["tt_tuned_ua"] else "-"
            lengths = ", ".join(f"{name} {length:g}" for name, length in geometry["resistor_um"].items())
            lines.append(f"| {attempt} | {row['key']} | {row['scale']:.4f} | {tuned} | {geometry['transistors']} | "
                         f"{geometry['resistor_segments']} | "
                         f"{geometry['mos_gate_um2']} | {geometry['resistor_body_um2']} | {lengths} |")
        lines += ["", "| Sweep point | " + " | ".join(names) + " | worst |", "|---|" + "---|" * (len(names) + 1)]
        for attempt, rows in summary["sweeps"].items():
            for row in rows:
                cells = [deviation(row["figures"][name]) for name in names]
                lines.append(f"| {row['key']} | " + " | ".join(cells) + f" | {row['worst_pct']:+.1f} |")
        lines += ["", "| Attempt | corner | supply uA | " + " | ".join(f"{node} mV" for node in NODES) + " | ctat uA |",
                  "|---|---|---|" + "---|" * (len(NODES) + 1)]
        for attempt, row in summary["rows"].items():
            for name in names:
                figures = row["figures"][name]
                cells = [f"{figures[f'v_{node}_mv']:.0f}" if f"v_{node}_mv" in figures else "-" for node in NODES]
                ctat = f"{figures['ctat_ua']:.3f}" if "ctat_ua" in figures else "-"
                lines.append(f"| {attempt} | {name} | {figures['supply_ua']:.1f} | " + " | ".join(cells) + f" | {ctat} |")
        factor_names = [row[0] for row in FACTORS[kit_name]]
        lines += ["", "| Attempt | " + " | ".join(factor_names) + " |", "|---|" + "---|" * len(factor_names)]
        for attempt, row in summary["rows"].items():
            if row.get("factors"):
                lines.append(f"| {attempt} | " + " | ".join(deviation(row["factors"][name]) for name in factor_names) + " |")
        if summary.get("resistors"):
            lines += ["", "| Resistor | R of 20 um (ohm) | -40 C | 125 C | low corner | high corner |", "|---|---|---|---|---|---|"]
            for kind, values in summary["resistors"].items():
                lines.append(f"| {kind} | {values['r_20um_ohm']:.0f} | {values['cold_pct']:+.1f} | {values['hot_pct']:+.1f} | "
                             f"{values['r_low_pct']:+.1f} | {values['r_high_pct']:+.1f} |")
        crossing_names = corner_names(kit_name, crossings=True)
        lines += ["", "| Attempt | " + " | ".join(crossing_names) + " |", "|---|" + "---|" * len(crossing_names)]
        for attempt, row in summary["rows"].items():
            if all(name in row["figures"] for name in crossing_names):
                lines.append(f"| {attempt} | " + " | ".join(deviation(row["figures"][name]) for name in crossing_names) + " |")
        if kit_name == "ihp-sg13g2":
            lines += ["", "| Attempt | m7 and m7c margins (mV) at " + ", ".join(names) + " |", "|---|---|"]
            for attempt, row in summary["rows"].items():
                lines.append(f"| {attempt} | " + ", ".join(
                    f"{row['figures'][name]['m7_sat_margin_mv']:.0f}/{row['figures'][name]['m7c_sat_margin_mv']:.0f}"
                    for name in names) + " |")
        lines += ["", "| Attempt | corner | started | t90_us | i_off_pct | i_final_ua | m8 margin mV | m7c margin mV |",
                  "|---|---|---|---|---|---|---|---|"]
        for attempt, row in summary["rows"].items():
            for name, figures in (row.get("startup") or {}).items():
                lines.append(f"| {attempt} | {name} | {figures.get('started', float('nan')):g} | "
                             f"{figures.get('t90_us', float('nan')):.2f} | {figures.get('i_off_pct', float('nan')):.3g} | "
                             f"{figures.get('i_final_ua', float('nan')):.3f} | {figures.get('m8_sat_margin_mv', float('nan')):.0f} | "
                             f"{figures.get('m7c_sat_margin_mv', float('nan')):.0f} |")
        lines.append("")
    if results["failures"]:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in results["failures"]] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--kit", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    if not shutil.which("ngspice"):
        print("study.py: ngspice is not on the PATH", file=sys.stderr)
        return 1
    kit_names = arguments.kit or sorted(CORNERS, reverse=True)
    for kit_name in kit_names:
        shutil.rmtree(BUILD / kit_name, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    results = run(kit_names)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, default=str))
    (BUILD / "tables.md").write_text(table(results))
    log(f"wrote {(BUILD / 'results.json').relative_to(ROOT)} and {(BUILD / 'tables.md').relative_to(ROOT)}")
    return 1 if results["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
