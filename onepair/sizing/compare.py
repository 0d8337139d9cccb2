"""The op-amp's hand equations side by side with ngspice through signoff's benches, at every corner.

    onepair size --kit K --compare SIZES [-j J] [-o FILE.md] [--figures FOLDER]

From the project's root, the command writes the schematic of SIZES to build/size/STEM/opamp.spice
and runs two `signoff sim` of every op-amp bench on it: one at the configuration's corners (tt,
slow, fast, fast_hot, with the offset row's 40 mismatch samples at tt) and one at the slow-cold
crossing (the slow corner at -40 C, no samples). It reads every figure from each run's
command.log and spec/values.csv, and prints for each corner a Markdown table of the equations'
figure, ngspice's, their difference and the sizing's tolerance. `--figures build/size/STEM` reads
an earlier run again without running signoff.

Exit status: 0 when every figure with a tolerance is within it, 1 when one misses (the table is
still written) or when a run lacks a bench, corner or figure, and 2 for bad input (kit, sizes
file, device table, folder), each failure with one line on stderr.
"""

import csv
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys

from ..blocks.opamp import Opamp, SizesError
from ..kits import Kit, KitError
from ..revision import describe
from .tables import TableError

BENCHES = ("loop", "op", "offset", "psrr", "slew", "cmrr", "swing")
CORNERS = ("tt", "slow", "fast", "fast_hot", "slow_cold")
# the corners of the first run, each a folder spec/BENCH/CORNER of signoff's, and the slow-cold
# crossing of the second run, whose folder signoff names after the corner and the setting
RUN_CORNERS = ("tt", "slow", "fast", "fast_hot")
SLOW_COLD = ("slow", -40)
SLOW_COLD_FOLDER = f"{SLOW_COLD[0]}_temp_{float(SLOW_COLD[1])}"
OFFSET_SAMPLES = 40
RUNS = (("signoff", RUN_CORNERS), ("slow_cold", ("slow_cold",)))

# Each figure of the equations, and the bench whose command.log prints it under the same name.
# The two offset figures are the offset row's mean - 3 sigma and mean + 3 sigma in spec/values.csv.
FIGURES = (("dc_gain_db", "loop"), ("ugf_mhz", "loop"), ("pm_deg", "loop"), ("gbw_mhz", "loop"),
           ("idd_ua", "op"), ("i5_ua", "op"), ("i7_ua", "op"), ("vmirror_v", "op"), ("vstage1_v", "op"),
           ("vos_low_mv", "offset"), ("vos_high_mv", "offset"), ("psrr_10k_db", "psrr"), ("cmrr_db", "cmrr"),
           ("sr_v_us", "slew"), ("headroom_high_v", "swing"), ("headroom_low_v", "swing"))
KIT_FIGURES = {"sg13g2": (("m7_sat_margin_mv", "op"), ("m7c_sat_margin_mv", "op"))}
TT_ONLY = ("vos_low_mv", "vos_high_mv")
# figures of the equations that no bench prints
ALONE = ("area_um2", "iref_ua")

# tolerances of the sizing: relative ones against ngspice's figure, absolute ones in its unit
TOLERANCES = {"ugf_mhz": ("relative", 0.10), "gbw_mhz": ("relative", 0.10), "sr_v_us": ("relative", 0.10),
              "dc_gain_db": ("absolute", 3.0), "pm_deg": ("absolute", 5.0),
              "idd_ua": ("relative", 0.05), "i5_ua": ("relative", 0.05), "i7_ua": ("relative", 0.05),
              "vmirror_v": ("relative", 0.05), "vstage1_v": ("relative", 0.05)}
UNITS = (("_v_us", "V/us"), ("_db", "dB"), ("_deg", "deg"), ("_mhz", "MHz"), ("_ua", "uA"), ("_mv", "mV"),
         ("_um2", "um2"), ("_v", "V"))
LINE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$")


class CompareError(Exception):
    """Bad input: exit status 2."""


class RunError(Exception):
    """A run lacks a bench, corner or figure, or holds a garbled one, or the equations gave none: exit status 1."""


def figures_of(kit_short):
    """(figure, bench) of every compared figure on the kit."""
    return FIGURES + KIT_FIGURES.get(kit_short, ())


def bench_figures(kit_short):
    """The figures that each bench's command.log must hold, by bench."""
    names = {bench: [] for bench in BENCHES}
    for figure, bench in figures_of(kit_short):
        if bench != "offset":
            names[bench].append(figure)
    names["offset"] = ["vos_mv"]
    return names


def unit(figure):
    return next((name for suffix, name in UNITS if figure.endswith(suffix)), "")


# reading the runs

def number(text):
    """A finite float from the text, or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_log(path, names, what):
    """The figures `names` from one command.log, each printed once as a finite number."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError:
        raise RunError(f"{what}: {path} is missing") from None
    found, printed = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), []).append(match.group(2))
    for name in names:
        texts = printed.get(name)
        if not texts:
            reason = next((line.strip() for line in text.splitlines() if line.startswith("opamp_bench:")), "")
            raise RunError(f"{what}: {path} has no {name}" + (f" ({reason})" if reason else ""))
        if len(texts) > 1:
            raise RunError(f"{what}: {path} prints {name} {len(texts)} times")
        value = number(texts[0])
        if value is None:
            raise RunError(f"{what}: {path} has {name} = '{texts[0]}', which is not a finite number")
        found[name] = value
    return found


def read_offset_rows(path):
    """The offset row's two values in spec/values.csv, mean - 3 sigma and mean + 3 sigma, low first."""
    what = "offset at tt"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError:
        raise RunError(f"{what}: {path} is missing") from None
    except csv.Error as error:
        raise RunError(f"{what}: {path} is not read as CSV: {error}") from None
    if rows and not {"row", "where", "value"} <= set(rows[0]):
        raise RunError(f"{what}: {path} has no columns row, where and value")
    values = [row for row in rows if row.get("row") == "offset"]
    if len(values) != 2:
        raise RunError(f"{what}: {path} holds {len(values)} offset rows, not the two of mean - 3 sigma and mean + 3 sigma")
    numbers = [number(row["value"]) for row in values]
    if None in numbers or not numbers[0] <= numbers[1]:
        raise RunError(f"{what}: {path} has offset rows {', '.join(row['value'] for row in values)}, "
                       f"not two finite numbers, low first")
    return {"vos_low_mv": numbers[0], "vos_high_mv": numbers[1]}


def read_runs(folder, kit_short):
    """ngspice's figures at every corner, by corner and figure, from the two runs in `folder`."""
    names = bench_figures(kit_short)
    simulated = {corner: {} for corner in CORNERS}
    for run, corners in RUNS:
        spec = os.path.join(folder, run, "spec")
        for corner in corners:
            where = SLOW_COLD_FOLDER if corner == "slow_cold" else corner
            for bench in BENCHES:
                # the first run's offset bench runs only at the row's mismatch samples, read below
                if bench == "offset" and run == "signoff":
                    continue
                path = os.path.join(spec, bench, where, "command.log")
                simulated[corner].update(read_log(path, names[bench], f"{bench} at {corner}"))
    # the offset row's mismatch samples at tt, each of which must have run, and its statistics
    spec = os.path.join(folder, "signoff", "spec")
    samples = os.path.join(spec, "offset")
    found = sorted(name for name in (os.listdir(samples) if os.path.isdir(samples) else [])
                   if re.fullmatch(r"tt_sample_\d+", name))
    if len(found) != OFFSET_SAMPLES:
        raise RunError(f"offset at tt: {samples} holds {len(found)} mismatch samples, not {OFFSET_SAMPLES}")
    offsets = [read_log(os.path.join(samples, f"tt_sample_{index}", "command.log"), ["vos_mv"],
                        f"offset at tt, sample {index}")["vos_mv"] for index in range(1, OFFSET_SAMPLES + 1)]
    rows = read_offset_rows(os.path.join(spec, "values.csv"))
    # the rows must be the samples' mean -/+ 3 sigma, which the logs print to six digits
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    for name, value in (("vos_low_mv", mean - 3 * sigma), ("vos_high_mv", mean + 3 * sigma)):
        if abs(rows[name] - value) > 1e-3 + 1e-4 * abs(value):
            raise RunError(f"offset at tt: {os.path.join(spec, 'values.csv')} reads {rows[name]:g} mV where the "
                           f"{OFFSET_SAMPLES} samples' mean {'-' if name == 'vos_low_mv' else '+'} 3 sigma is {value:g} mV")
    simulated["tt"].update(rows)
    return simulated


# the equations

def load_equations(kit_short):
    """The sizing's hand equations of the kit, imported when first needed."""
    try:
        from .equations import Equations
    except ImportError as error:
        raise CompareError(f"the hand equations cannot be imported: {error}") from None
    return Equations(kit_short)


def predictions(model, amplifier, kit_short):
    """The equations' figures at every corner, each a finite number."""
    wanted = [figure for figure, _ in figures_of(kit_short)] + list(ALONE)
    predicted = {}
    for corner in CORNERS:
        try:
            values = dict(model.predict(amplifier, corner))
        except (ArithmeticError, ValueError) as error:
            raise RunError(f"the equations at {corner}: {error}") from None
        for name in wanted:
            if name in TT_ONLY and corner != "tt":
                continue
            if name not in values:
                raise RunError(f"the equations give no {name} at {corner}")
            value = values[name]
            if isinstance(value, bool) or number(value) is None:
                raise RunError(f"the equations give {name} = {value!r} at {corner}, which is not a finite number")
        predicted[corner] = {name: float(value) for name, value in values.items()
                             if not isinstance(value, bool) and number(value) is not None}
    return predicted


# the comparison

def judge(figure, predicted, simulated):
    """Difference, tolerance and verdict of one figure: True within, False past, None without a tolerance."""
    rule = TOLERANCES.get(figure)
    difference = predicted - simulated
    units = unit(figure)
    if rule and rule[0] == "relative":
        share = rule[1]
        if simulated == 0:
            return "ngspice reads 0", f"{100 * share:g} %", predicted == 0
        text = f"{100 * difference / abs(simulated):+.2f} %"
        return text, f"{100 * share:g} %", abs(difference) <= share * abs(simulated) * (1 + 1e-9)
    text = f"{difference:+.3g} {units}".rstrip()
    if rule:
        return text, f"{rule[1]:g} {units}".rstrip(), abs(difference) <= rule[1] * (1 + 1e-9)
    return text, "none", None


def compare(predicted, simulated, kit_short):
    """Rows of every corner: (figure, equations, ngspice, difference, tolerance, verdict)."""
    tables = {}
    for corner in CORNERS:
        rows = []
        for figure, _ in figures_of(kit_short):
            if figure in TT_ONLY and corner != "tt":
                continue
            mine, theirs = predicted[corner][figure], simulated[corner][figure]
            rows.append((figure, mine, theirs, *judge(figure, mine, theirs)))
        tables[corner] = rows
    return tables


def value_text(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def markdown(kit, sizes, commit, runs, tables, predicted, kit_short):
    lines = [f"# Hand equations against ngspice: op-amp on {kit.name}", "",
             f"- Kit: {kit.name}", f"- Sizes file: {sizes}", f"- Commit: {commit}"]
    if runs.get("figures"):
        lines.append(f"- Figures re-read from {runs['figures']}, whose runs were made at commit {runs['commit']}")
    lines += [f"- signoff's exit statuses: {', '.join(str(status) for status in runs['status'])} "
              "(1 also when a row of the specification is missed; the figures below are read from the run folders)",
              "- ngspice through signoff, from the project's root, at schematic level:", "", "```"]
    lines += runs["commands"]
    lines += ["```", "", "Relative tolerances are taken against ngspice's figure. The offset figures are the "
              f"offset row's mean - 3 sigma and mean + 3 sigma over its {OFFSET_SAMPLES} mismatch samples at tt. "
              f"slow_cold is the slow corner at {SLOW_COLD[1]} C.", ""]
    misses = []
    for corner in CORNERS:
        lines += [f"## {corner}", "", "| Figure | Equations | ngspice | Difference | Tolerance | Within |",
                  "|---|---|---|---|---|---|"]
        for figure, mine, theirs, difference, tolerance, verdict in tables[corner]:
            within = {True: "yes", False: "**miss**", None: "-"}[verdict]
            if verdict is False:
                misses.append(f"{figure} at {corner}")
            lines.append(f"| {figure} | {value_text(mine)} | {value_text(theirs)} | {difference} | {tolerance} | {within} |")
        lines.append("")
    compared = [name for name, _ in figures_of(kit_short)]
    alone = list(ALONE) + sorted({name for values in predicted.values() for name in values} - set(ALONE) - set(compared))
    lines += ["## Equations alone", "", "Figures of the equations that no bench prints.", "",
              "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in alone:
        lines.append(f"| {name} | " + " | ".join(value_text(predicted[corner][name]) if name in predicted[corner] else "-"
                                                   for corner in CORNERS) + " |")
    counted = sum(1 for rows in tables.values() for row in rows if row[5] is not None)
    lines += ["", f"{counted - len(misses)} of {counted} figures with a tolerance are within it"
              + (f"; misses: {', '.join(misses)}." if misses else ".")]
    return "\n".join(lines) + "\n", misses


# the runs

def sizes_digest(path):
    with open(path, "rb") as stream:
        return hashlib.sha256(stream.read()).hexdigest()


def signoff_commands(kit_short, sizes, folder, jobs):
    """The two signoff runs, each as a list of arguments, run from the project's root."""
    common = ["signoff", "sim", f"signoff/opamp_{kit_short}.toml", *BENCHES, "--schematic", "-D", f"sizes={sizes}",
              "-D", f"schematics={folder}", "-j", str(jobs)]
    return [common + ["--out", os.path.join(folder, "signoff")],
            common + ["--corner", SLOW_COLD[0], "--at", f"temp={SLOW_COLD[1]}", "--samples", "0",
                      "--out", os.path.join(folder, "slow_cold")]]


def launch(command, stream):
    """Run one signoff command from the project's root with its output into `stream`, and return its status.

    signoff sim exits 1 both when a run gives no value and when a row is missed, so the status
    decides nothing here: the figures in the run folders do.
    """
    try:
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise CompareError("signoff is not on the PATH") from None


def run_signoff(amplifier, kit_short, sizes, folder, jobs, say):
    """Write the schematic into `folder`, run both signoff commands, and record them in runs.json."""
    from .. import netlist
    os.makedirs(folder, exist_ok=True)
    record = os.path.join(folder, "runs.json")
    if os.path.exists(record):
        os.unlink(record)
    netlist.write(netlist.opamp(amplifier), os.path.join(folder, "opamp.spice"),
                  f"opamp: two-stage Miller op-amp from {sizes} on {amplifier.kit.name}, Rz {amplifier.rz_ohm:.0f} ohm, "
                  f"written by onepair.netlist for onepair size --compare")
    commands = signoff_commands(kit_short, sizes, folder, jobs)
    statuses = []
    for command, (run, _) in zip(commands, RUNS):
        log = os.path.join(folder, f"{run}.log")
        say(f"onepair: {' '.join(command)} (log {log})")
        with open(log, "w") as stream:
            statuses.append(launch(command, stream))
    runs = {"kit": amplifier.kit.name, "sizes": sizes, "sizes_sha256": sizes_digest(sizes), "commit": describe(os.getcwd()),
            "commands": [" ".join(command) for command in commands], "status": statuses}
    with open(record, "w") as stream:
        json.dump(runs, stream, indent=1)
        stream.write("\n")
    return runs


def read_record(folder, kit, sizes):
    """runs.json of an earlier run, which must be of this kit and this sizes file."""
    path = os.path.join(folder, "runs.json")
    try:
        with open(path) as stream:
            runs = json.load(stream)
    except FileNotFoundError:
        raise CompareError(f"run folder {folder} has no runs.json") from None
    except OSError as error:
        raise RunError(f"{path} cannot be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    keys = {"kit": str, "sizes": str, "sizes_sha256": str, "commit": str, "commands": list, "status": list}
    bad = [key for key, kind in keys.items() if not isinstance(runs.get(key) if isinstance(runs, dict) else None, kind)]
    if bad:
        raise RunError(f"{path} lacks {', '.join(bad)}")
    if Kit(runs["kit"]).short_name != kit.short_name:
        raise CompareError(f"the runs in {folder} are for {runs['kit']}, not {kit.name}")
    if runs["sizes_sha256"] != sizes_digest(sizes):
        raise CompareError(f"the runs in {folder} were made from {runs['sizes']} as it was then, not from {sizes} as it is")
    return dict(runs, figures=folder)


def run(kit_name, sizes, jobs=2, figures=None, equations=load_equations, say=None):
    """The whole comparison; returns (status, markdown). `equations(kit_short)` gives the object whose
    predict(amplifier, corner) gives the hand figures."""
    say = say or (lambda line: None)
    kit = Kit(kit_name)
    amplifier = Opamp.from_file(sizes, kit_name)
    kit_short = kit.short_name
    if figures is None:
        if not os.path.isfile(f"signoff/opamp_{kit_short}.toml"):
            raise CompareError(f"there is no signoff/opamp_{kit_short}.toml here; run from the project's root")
        folder = os.path.join("build", "size", os.path.splitext(os.path.basename(sizes))[0])
    else:
        if not os.path.isdir(figures):
            raise CompareError(f"--figures {figures} is not a folder")
        folder = figures
        runs = read_record(folder, kit, sizes)
    # the equations before the runs, so that a bad table stops the command before minutes of ngspice
    predicted = predictions(equations(kit_short), amplifier, kit_short)
    if figures is None:
        runs = run_signoff(amplifier, kit_short, sizes, folder, jobs, say)
    try:
        simulated = read_runs(folder, kit_short)
    except RunError as error:
        failed = [f"{command.split(' --out ')[-1]} exited {status}" for command, status in zip(runs["commands"], runs["status"])
                  if status]
        raise RunError(str(error) + (f" (signoff sim: {', '.join(failed)})" if failed else "")) from None
    tables = compare(predicted, simulated, kit_short)
    text, misses = markdown(kit, sizes, describe(os.getcwd()), runs, tables, predicted, kit_short)
    return (1 if misses else 0), text, misses


def command(arguments, equations=load_equations):
    """`onepair size`: the comparison of --compare, or the search, which is not written yet."""
    def fail(message, status):
        print(f"onepair: error: {message}", file=sys.stderr)
        return status

    if arguments.compare is None:
        return fail("size: the sizing search is not written yet; --compare SIZES puts the equations beside ngspice", 2)
    if arguments.jobs < 1:
        return fail(f"-j {arguments.jobs}: at least one core", 2)
    if arguments.output is not None and not arguments.output.endswith(".md"):
        return fail(f"output {arguments.output} must end in .md", 2)
    say = (lambda line: print(line, flush=True)) if arguments.output else None
    try:
        status, text, misses = run(arguments.kit, arguments.compare, arguments.jobs, figures=arguments.figures,
                                   equations=equations, say=say)
    except (CompareError, KitError, SizesError, TableError, ValueError) as error:
        return fail(str(error), 2)
    except OSError as error:
        return fail(f"{error.filename or ''}: {error.strerror}".lstrip(": "), 2)
    except RunError as error:
        return fail(str(error), 1)
    if arguments.output:
        try:
            folder = os.path.dirname(os.path.abspath(arguments.output))
            os.makedirs(folder, exist_ok=True)
            with open(arguments.output, "w") as stream:
                stream.write(text)
        except OSError as error:
            return fail(f"output {arguments.output} cannot be written: {error.strerror}", 2)
        print(f"onepair: wrote {arguments.output}")
    else:
        sys.stdout.write(text)
    if misses:
        print(f"onepair: {len(misses)} figure(s) outside their tolerance: {', '.join(misses)}", file=sys.stderr)
    return status
