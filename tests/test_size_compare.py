"""onepair size --compare: the tolerances, the reading of signoff's run folders, and bad input.

The runs are those of tests/cases/size_compare/opamp_sg13g2 (a real run, see its README), and the
equations are stand-ins with a predict method, so that each case sets its own figures.
"""

import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys

import pytest

from onepair.sizing import compare
from onepair.sizing.tables import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "size_compare")
FIXTURE = os.path.join(CASES, "opamp_sg13g2")
SIZES = os.path.join(CASES, "opamp_sg13g2.toml")
SKY130_SIZES = os.path.join(ROOT, "cells", "opamp_base_sky130.toml")

specification = importlib.util.spec_from_file_location("opamp_bench", os.path.join(ROOT, "benches", "opamp_bench.py"))
opamp_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(opamp_bench)


class Mirror:
    """Equations that give ngspice's figures of the fixture, with `changes` {(corner, figure): value} applied."""

    def __init__(self, changes=None, drop=None):
        self.changes = changes or {}
        self.drop = drop
        self.simulated = compare.read_runs(FIXTURE, "sg13g2")

    def __call__(self, kit_short):
        assert kit_short == "sg13g2"
        return self

    def predict(self, amplifier, corner):
        assert amplifier.kit.short_name == "sg13g2"
        values = dict(self.simulated[corner], area_um2=5000.0, iref_ua=4.0)
        for (where, name), value in self.changes.items():
            if where == corner:
                values[name] = value
        values.pop(self.drop, None)
        return values


def arguments(**values):
    defaults = {"kit": "ihp-sg13g2", "compare": SIZES, "figures": FIXTURE, "jobs": 2, "output": None}
    return argparse.Namespace(**dict(defaults, **values))


def one_line(capsys, status, result, message):
    captured = capsys.readouterr()
    assert result == status, captured.err
    assert captured.err.count("\n") == 1, captured.err
    assert message in captured.err, captured.err
    return captured


# the tolerances, just inside and just past, with the equations above and below ngspice

@pytest.mark.parametrize("figure, simulated, predicted, within", [
    # 10 % of ngspice's figure
    ("ugf_mhz", 10.0, 10.99, True), ("ugf_mhz", 10.0, 11.01, False),
    ("ugf_mhz", 10.0, 9.01, True), ("ugf_mhz", 10.0, 8.99, False),
    ("gbw_mhz", 20.0, 21.98, True), ("gbw_mhz", 20.0, 22.02, False),
    ("sr_v_us", 5.0, 4.51, True), ("sr_v_us", 5.0, 4.49, False),
    # 5 %
    ("idd_ua", 100.0, 104.9, True), ("idd_ua", 100.0, 105.1, False),
    ("i5_ua", 16.0, 15.21, True), ("i5_ua", 16.0, 15.19, False),
    ("i7_ua", 47.0, 49.34, True), ("i7_ua", 47.0, 49.36, False),
    ("vmirror_v", 0.6, 0.6299, True), ("vmirror_v", 0.6, 0.6301, False),
    ("vstage1_v", 0.6, 0.5701, True), ("vstage1_v", 0.6, 0.5699, False),
    # 3 dB and 5 deg
    ("dc_gain_db", 67.0, 69.99, True), ("dc_gain_db", 67.0, 70.01, False),
    ("dc_gain_db", 67.0, 64.01, True), ("dc_gain_db", 67.0, 63.99, False),
    ("pm_deg", 70.0, 74.99, True), ("pm_deg", 70.0, 75.01, False),
    ("pm_deg", 70.0, 65.01, True), ("pm_deg", 70.0, 64.99, False),
])
def test_tolerance_just_inside_and_just_past(figure, simulated, predicted, within):
    assert compare.judge(figure, predicted, simulated)[2] is within


def test_relative_tolerance_is_taken_against_ngspice():
    """9.5 is 10.5 % of ngspice's 90.5 but only 9.5 % of the equations' 100."""
    difference, tolerance, within = compare.judge("ugf_mhz", 100.0, 90.5)
    assert (difference, tolerance, within) == ("+10.50 %", "10 %", False)
    difference, tolerance, within = compare.judge("ugf_mhz", 90.5, 100.0)
    assert (difference, within) == ("-9.50 %", True)


def test_differences_carry_their_sign_and_unit():
    assert compare.judge("dc_gain_db", 64.5, 67.0) == ("-2.5 dB", "3 dB", True)
    assert compare.judge("pm_deg", 76.0, 70.0) == ("+6 deg", "5 deg", False)
    assert compare.judge("psrr_10k_db", 55.0, 63.8) == ("-8.8 dB", "none", None)
    assert compare.judge("headroom_low_v", 0.2, 0.25)[1:] == ("none", None)
    assert compare.judge("vos_high_mv", 1.8, 2.367) == ("-0.567 mV", "none", None)
    assert compare.judge("i7_ua", 1.0, 0.0) == ("ngspice reads 0", "5 %", False)


def test_every_toleranced_figure_has_its_tolerance():
    assert {name: rule for name, rule in compare.TOLERANCES.items()} == {
        "ugf_mhz": ("relative", 0.10), "gbw_mhz": ("relative", 0.10), "sr_v_us": ("relative", 0.10),
        "dc_gain_db": ("absolute", 3.0), "pm_deg": ("absolute", 5.0), "idd_ua": ("relative", 0.05),
        "i5_ua": ("relative", 0.05), "i7_ua": ("relative", 0.05), "vmirror_v": ("relative", 0.05),
        "vstage1_v": ("relative", 0.05)}


def test_compared_figures_are_those_that_the_benches_must_print():
    for kit_short, kit in (("sky130", "sky130"), ("sg13g2", "sg13g2")):
        for bench, names in compare.bench_figures(kit_short).items():
            required = opamp_bench.FIGURES[bench] + opamp_bench.KIT_FIGURES.get((bench, kit), [])
            assert names == required, (kit, bench)


# the commands and signoff's folder names

def test_signoff_commands_as_run():
    first, second = compare.signoff_commands("sg13g2", "cells/x.toml", "build/size/x", 3)
    common = ("signoff sim signoff/opamp_sg13g2.toml loop op offset psrr slew cmrr swing --schematic "
              "-D sizes=cells/x.toml -D schematics=build/size/x -j 3")
    assert " ".join(first) == common + " --out build/size/x/signoff"
    assert " ".join(second) == common + " --corner slow --at temp=-40 --samples 0 --out build/size/x/slow_cold"
    # the folders that signoff makes for these runs
    assert compare.RUN_CORNERS == ("tt", "slow", "fast", "fast_hot")
    assert compare.SLOW_COLD_FOLDER == "slow_temp_-40.0"
    assert os.path.isfile(os.path.join(FIXTURE, "signoff", "spec", "loop", "tt", "command.log"))
    assert os.path.isfile(os.path.join(FIXTURE, "slow_cold", "spec", "loop", "slow_temp_-40.0", "command.log"))


def test_fixture_reads_every_figure_at_every_corner():
    simulated = compare.read_runs(FIXTURE, "sg13g2")
    assert set(simulated) == set(compare.CORNERS)
    names = {name for name, _ in compare.figures_of("sg13g2")}
    assert set(simulated["tt"]) == names
    for corner in compare.CORNERS[1:]:
        assert names - set(simulated[corner]) == set(compare.TT_ONLY)
    # the figures as signoff printed them (signoff/pending names the same values)
    assert simulated["tt"]["ugf_mhz"] == 14.3347 and simulated["slow"]["psrr_10k_db"] == 53.8388
    assert simulated["fast"]["m7_sat_margin_mv"] == pytest.approx(60.38, abs=0.01)
    assert simulated["tt"]["vos_low_mv"] == pytest.approx(-1.2582, abs=1e-4)
    assert simulated["tt"]["vos_high_mv"] == pytest.approx(2.3667, abs=1e-4)
    assert simulated["slow_cold"]["i7_ua"] == 27.2317


# whole comparisons on the fixture

def test_equal_figures_exit_0(capsys, tmp_path):
    output = tmp_path / "compare.md"
    status = compare.command(arguments(output=str(output)), equations=Mirror())
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert captured.err == "" and captured.out == f"onepair: wrote {output}\n"
    text = output.read_text()
    assert "**miss**" not in text
    for corner in compare.CORNERS:
        assert f"\n## {corner}\n" in text
    assert "- Kit: ihp-sg13g2" in text and f"- Sizes file: {SIZES}" in text and "- Commit: " in text
    record = json.loads((open(os.path.join(FIXTURE, "runs.json")).read()))
    assert "\n```\n" + "\n".join(record["commands"]) + "\n```\n" in text
    assert "| ugf_mhz | 14.33 | 14.33 | +0.00 % | 10 % | yes |" in text
    assert "| area_um2 | 5000 | 5000 | 5000 | 5000 | 5000 |" in text
    assert "50 of 50 figures with a tolerance are within it." in text


@pytest.mark.parametrize("figure, factor", [("i7_ua", 1.051), ("i7_ua", 0.949), ("ugf_mhz", 1.101), ("ugf_mhz", 0.899)])
def test_one_figure_past_its_tolerance_exits_1_with_the_table(capsys, figure, factor):
    simulated = compare.read_runs(FIXTURE, "sg13g2")["fast_hot"][figure]
    status = compare.command(arguments(), equations=Mirror({("fast_hot", figure): factor * simulated}))
    captured = one_line(capsys, 1, status, f"1 figure(s) outside their tolerance: {figure} at fast_hot")
    row = next(line for line in captured.out.split("## fast_hot")[1].splitlines() if line.startswith(f"| {figure} "))
    assert row.endswith("| **miss** |")
    assert f"{100 * (factor - 1):+.2f} %" in row
    assert "49 of 50 figures with a tolerance are within it; misses: " in captured.out


def test_absolute_figure_past_at_slow_cold(capsys):
    simulated = compare.read_runs(FIXTURE, "sg13g2")["slow_cold"]["dc_gain_db"]
    status = compare.command(arguments(), equations=Mirror({("slow_cold", "dc_gain_db"): simulated - 3.01}))
    one_line(capsys, 1, status, "dc_gain_db at slow_cold")
    status = compare.command(arguments(), equations=Mirror({("slow_cold", "dc_gain_db"): simulated - 2.99}))
    assert status == 0


def test_figure_without_tolerance_never_misses(capsys):
    status = compare.command(arguments(), equations=Mirror({("tt", "psrr_10k_db"): 0.0, ("tt", "vos_high_mv"): 99.0}))
    captured = capsys.readouterr()
    assert status == 0 and captured.err == ""
    assert "| psrr_10k_db | 0 | 63.8 | -63.8 dB | none | - |" in captured.out


# bad input: exit 2 with one line

@pytest.mark.parametrize("change, message", [
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"compare": "missing.toml"}, "sizes file missing.toml cannot be read"),
    ({"compare": SKY130_SIZES}, "is for sky130, not ihp-sg13g2"),
    ({"kit": "sky130"}, "is for ihp-sg13g2, not sky130"),
    ({"figures": "no/such/folder"}, "--figures no/such/folder is not a folder"),
    ({"output": "compare.txt"}, "must end in .md"),
    ({"jobs": 0}, "-j 0"),
    ({"compare": None}, "the sizing search is not written yet"),
])
def test_bad_input_exits_2_with_one_line(capsys, change, message):
    one_line(capsys, 2, compare.command(arguments(**change), equations=Mirror()), message)


def test_garbled_sizes_file_exits_2(capsys, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(open(SIZES).read().replace("[sizes]", "[size]"))
    one_line(capsys, 2, compare.command(arguments(compare=str(path)), equations=Mirror()), "has no [sizes] table")
    path.write_text("kit = ")
    one_line(capsys, 2, compare.command(arguments(compare=str(path)), equations=Mirror()), "is not TOML")


@pytest.mark.parametrize("message", ["table onepair/sizing/tables/sg13g2.csv cannot be read: No such file",
                                     "onepair/sizing/tables/sg13g2.csv line 7 has 3 fields, not 15"])
def test_missing_or_garbled_table_exits_2(capsys, message):
    def equations(kit_short):
        raise TableError(message)
    one_line(capsys, 2, compare.command(arguments(), equations=equations), message)


def test_figures_folder_without_runs_json_exits_2(capsys, tmp_path):
    folder = broken_copy(tmp_path, remove("runs.json"))
    one_line(capsys, 2, compare.command(arguments(figures=folder), equations=Mirror()), f"run folder {folder} has no runs.json")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "onepair", "size", "--kit", "ihp-sg13g2", "--compare", SIZES,
                             "--figures", str(empty)], cwd=empty, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=ROOT))
    assert result.returncode == 2 and result.stderr.count("\n") == 1 and "has no runs.json" in result.stderr, result.stderr
    assert result.stdout == "" and os.listdir(empty) == []


def test_runs_of_another_sizes_file_exit_2(capsys, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(open(SIZES).read().replace("cc_pf = 1.6 ", "cc_pf = 1.6000001 "))
    one_line(capsys, 2, compare.command(arguments(compare=str(path)), equations=Mirror()),
             "were made from cells/opamp_base_sg13g2.toml as it was then")


def test_cli_takes_the_size_command(tmp_path):
    """Through `onepair size`, where the kit and the sizes file are refused before the equations are needed."""
    for extra, message in ((["--kit", "nokit", "--compare", SIZES], "unknown kit 'nokit'"),
                           (["--kit", "sky130", "--compare", SIZES], "is for ihp-sg13g2, not sky130"),
                           (["--kit", "sky130"], "the sizing search is not written yet")):
        result = subprocess.run([sys.executable, "-m", "onepair", "size", *extra], cwd=tmp_path, capture_output=True,
                                text=True, env=dict(os.environ, PYTHONPATH=ROOT))
        assert result.returncode == 2 and result.stderr.count("\n") == 1 and message in result.stderr, result.stderr
        assert result.stdout == "" and os.listdir(tmp_path) == []


# run folders that lack a bench, a corner or a figure: exit 1 with one line

def broken_copy(tmp_path, edit):
    folder = tmp_path / "runs"
    shutil.copytree(FIXTURE, folder)
    edit(folder)
    return str(folder)


def remove(relative):
    def edit(folder):
        path = folder / relative
        shutil.rmtree(path) if path.is_dir() else path.unlink()
    return edit


def rewrite(relative, old, new):
    def edit(folder):
        path = folder / relative
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return edit


LOOP_FAST = "signoff/spec/loop/fast/command.log"
OP_SLOW_COLD = "slow_cold/spec/op/slow_temp_-40.0/command.log"


@pytest.mark.parametrize("edit, message", [
    (remove("signoff/spec/swing"), "swing at tt: "),
    (remove("signoff/spec/cmrr/fast_hot"), "cmrr at fast_hot: "),
    (remove("slow_cold"), "loop at slow_cold: "),
    (remove(LOOP_FAST), "loop at fast: "),
    (rewrite(LOOP_FAST, "gbw_mhz = ", "gbw = "), "loop at fast: "),
    (rewrite(LOOP_FAST, "pm_deg = 64.0708", "pm_deg = nan"), "has pm_deg = 'nan', which is not a finite number"),
    (rewrite(LOOP_FAST, "pm_deg = 64.0708", "pm_deg = "), "has pm_deg = '', which is not a finite number"),
    (rewrite(LOOP_FAST, "pm_deg = 64.0708", "pm_deg = 64.0671\npm_deg = 64.0671"), "prints pm_deg 2 times"),
    (rewrite(OP_SLOW_COLD, "i7_ua = 27.2317", "i7_ua = 27,2317"), "op at slow_cold: "),
    (remove("signoff/spec/offset/tt_sample_40"), "holds 39 mismatch samples, not 40"),
    (rewrite("signoff/spec/offset/tt_sample_7/command.log", "vos_mv = ", "vos = "), "offset at tt, sample 7: "),
    (remove("signoff/spec/values.csv"), "offset at tt: "),
    (rewrite("signoff/spec/values.csv", "offset,", "offset_x,"), "holds 0 offset rows"),
    (rewrite("signoff/spec/values.csv", "-1.2581709177999596", "2.5"), "not two finite numbers, low first"),
    (rewrite("signoff/spec/values.csv", "-1.2581709177999596", "-1.4"), "mean - 3 sigma is -1.25817 mV"),
    (rewrite("runs.json", '"commands"', '"command"'), "lacks commands"),
    (rewrite("runs.json", "{", "{{"), "is not JSON"),
])
def test_missing_or_garbled_run_exits_1_with_one_line(capsys, tmp_path, edit, message):
    folder = broken_copy(tmp_path, edit)
    one_line(capsys, 1, compare.command(arguments(figures=folder), equations=Mirror()), message)


def test_failed_ngspice_run_is_a_failure_never_a_blank(capsys, tmp_path):
    error = ("opamp_bench: op: ngspice exited with status 1:\nop bench: the follower's output is -599.999 mV from its input\n"
             "ngspice-45 done\n")
    folder = broken_copy(tmp_path, lambda folder: (folder / "signoff/spec/op/slow/command.log").write_text(error))
    captured = one_line(capsys, 1, compare.command(arguments(figures=folder), equations=Mirror()),
                        "op at slow: ")
    assert "has no idd_ua (opamp_bench: op: ngspice exited with status 1:)" in captured.err
    assert captured.out == ""


def test_signoff_status_is_named_when_a_run_lacks_figures(capsys, tmp_path):
    def edit(folder):
        remove("slow_cold/spec/psrr")(folder)
        rewrite("runs.json", "0\n ]", "1\n ]")(folder)
    folder = broken_copy(tmp_path, edit)
    captured = one_line(capsys, 1, compare.command(arguments(figures=folder), equations=Mirror()), "psrr at slow_cold: ")
    assert "(signoff sim: build/size/opamp_base_sg13g2/slow_cold exited 1)" in captured.err


@pytest.mark.parametrize("equations, message", [
    (Mirror(drop="gbw_mhz"), "the equations give no gbw_mhz at tt"),
    (Mirror(drop="iref_ua"), "the equations give no iref_ua at tt"),
    (Mirror({("slow", "pm_deg"): float("nan")}), "the equations give pm_deg = nan at slow"),
])
def test_equations_without_a_figure_exit_1(capsys, equations, message):
    one_line(capsys, 1, compare.command(arguments(), equations=equations), message)


# the run itself, with signoff replaced by a copy of the fixture's folders

def test_run_writes_the_schematic_and_records_the_commands(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "opamp_sg13g2.toml").write_text("")
    shutil.copy(SIZES, tmp_path / "point.toml")
    ran = []

    def fake(command, stream):
        ran.append(command)
        out = command[command.index("--out") + 1]
        assert os.path.isfile(os.path.join(command[command.index("-D") + 3].split("=")[1], "opamp.spice"))
        shutil.copytree(os.path.join(FIXTURE, os.path.basename(out)), out)
        stream.write("Not a sign-off.\n")
        return 0

    monkeypatch.setattr(compare, "launch", fake)
    status = compare.command(arguments(compare="point.toml", figures=None, jobs=3), equations=Mirror())
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert [" ".join(command) for command in ran] == [" ".join(command) for command in
                                                      compare.signoff_commands("sg13g2", "point.toml", "build/size/point", 3)]
    schematic = (tmp_path / "build" / "size" / "point" / "opamp.spice").read_text()
    assert schematic.startswith("* opamp: ") and ".subckt opamp inp inn out vdd vss" in schematic
    record = json.loads((tmp_path / "build" / "size" / "point" / "runs.json").read_text())
    assert record["commands"] == [" ".join(command) for command in ran] and record["status"] == [0, 0]
    assert record["kit"] == "ihp-sg13g2" and record["sizes"] == "point.toml"
    assert f"\n{' '.join(ran[1])}\n```\n" in captured.out
    # and the same folder read again
    status = compare.command(arguments(compare="point.toml", figures="build/size/point"), equations=Mirror())
    assert status == 0 and "Figures re-read from build/size/point" in capsys.readouterr().out


def test_run_outside_the_project_root_exits_2(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    one_line(capsys, 2, compare.command(arguments(figures=None), equations=Mirror()),
             "there is no signoff/opamp_sg13g2.toml here")
