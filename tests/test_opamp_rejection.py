import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.opamp import Opamp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
CASES = os.path.join(ROOT, "tests", "cases", "opamp_offset")
SIZES = {"sky130": os.path.join(ROOT, "cells", "opamp_base_sky130.toml"),
         "ihp-sg13g2": os.path.join(ROOT, "cells", "opamp_base_sg13g2.toml")}

# one finger of M4 made 5 % wider, as a line of each kit's schematic and its replacement
WIDER_LOAD = {"sky130": ("Xload_B1 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3",
                         "Xload_B1 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=3"),
              "ihp-sg13g2": ("Xload_B1 stage1 mirror vdd vdd sg13_lv_pmos w=4u l=2u",
                             "Xload_B1 stage1 mirror vdd vdd sg13_lv_pmos w=4.2u l=2u")}


def schematic(kit_name):
    return netlist.opamp(Opamp.from_file(SIZES[kit_name], kit_name))


def with_lines(text, lines):
    """The netlist with `lines` added at the end of the op-amp's subcircuit."""
    ends = re.search(r"^\.ends opamp[ \t]*$", text, flags=re.MULTILINE)
    assert ends, "the netlist has no end of subcircuit opamp"
    return text[:ends.start()] + "".join(line + "\n" for line in lines) + text[ends.start():]


def with_input_step(text, step_mv):
    """The netlist with `step_mv` in series with inp inside the subcircuit opamp, on the pair's gate."""
    lines = text.splitlines()
    start = lines.index(".subckt opamp inp inn out vdd vss")
    for index in range(start + 1, len(lines)):
        if lines[index].startswith(".ends"):
            break
        words = lines[index].split()
        if words and words[0].startswith("Xpair_") and words[2] == "inp":
            words[2] = "stepped_inp"
            lines[index] = " ".join(words)
    lines.insert(start + 1, f"Vstep stepped_inp inp dc {step_mv}m")
    return "\n".join(lines) + "\n"


def bench_run(kit_name, bench, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "schematic.spice"
    path.write_text(text)
    command = [sys.executable, DRIVER, bench, "--kit", kit_name, "--sizes", SIZES[kit_name]]
    return spice.command_bench(Kit(kit_name), command, str(path), str(folder))


def bench_figures(kit_name, bench, text, folder):
    result = bench_run(kit_name, bench, text, folder)
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout)


def deck_figures(kit_name, deck, text, folder):
    """Figures of one of the decks in tests/cases/opamp_offset on `text` at tt."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    kit = Kit(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench_header.spice").write_text(spice.header(kit))
    (folder / "bench_cells.spice").write_text(text)
    shutil.copy(os.path.join(CASES, deck), folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(kit, str(folder)), timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return spice.figures(result.stdout)


# PSRR against a transient, SKY130 schematic at tt

# The loop holds the output still, so the driver's gate (stage1) follows vdd at 10 kHz. A
# capacitor from stage1 to vss must then be charged by the pair, which takes an input error,
# while one from vdd to stage1 carries almost no current and one to out meets the follower's
# low output impedance.
COPIES = {"clean": [], "stage1_to_vss_5p": ["Cworse stage1 vss 5p"], "vdd_to_stage1_1p": ["Cworse vdd stage1 1p"],
          "vdd_to_out_1p": ["Cworse vdd out 1p"]}


@pytest.fixture(scope="module")
def psrr(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    found = {}

    def figures(copy, transient=False):
        if (copy, transient) not in found:
            text = with_lines(schematic("sky130"), COPIES[copy])
            if transient:
                value = deck_figures("sky130", "psrr_transient.sp", text, folder / f"{copy}_tran")["psrr_tran_db"]
            else:
                value = bench_figures("sky130", "psrr", text, folder / copy)["psrr_10k_db"]
            found[copy, transient] = value
        return found[copy, transient]
    return figures


@pytest.mark.parametrize("copy", ["clean", "stage1_to_vss_5p", "vdd_to_stage1_1p"])
def test_psrr_agrees_with_the_ripple_of_a_transient(psrr, copy):
    print(f"{copy}: bench {psrr(copy):.2f} dB, transient {psrr(copy, transient=True):.2f} dB")
    assert psrr(copy) == pytest.approx(psrr(copy, transient=True), abs=1)


def test_larger_ripple_at_the_output_reads_lower_in_both(psrr):
    assert psrr("stage1_to_vss_5p", transient=True) < psrr("clean", transient=True) - 1
    assert psrr("stage1_to_vss_5p") < psrr("clean") - 1


@pytest.mark.parametrize("copy", [
    "stage1_to_vss_5p",
    pytest.param("vdd_to_stage1_1p", marks=pytest.mark.xfail(strict=True, reason=(
        "stage1 follows vdd at 10 kHz, so the capacitor carries almost no current and the copy is not worse: "
        "55.22 dB against 55.22 dB clean on the bench and in the transient"))),
    pytest.param("vdd_to_out_1p", marks=pytest.mark.xfail(strict=True, reason=(
        "the follower's output impedance at 10 kHz is far below that of 1 pF, so the copy reads within 0.01 dB "
        "of the clean one"))),
])
def test_copy_made_worse_reads_at_least_1_db_lower(psrr, copy):
    print(f"{copy}: bench {psrr(copy):.2f} dB, clean {psrr('clean'):.2f} dB")
    assert psrr(copy) < psrr("clean") - 1


# CMRR against the offset's shift with the common mode, on a copy with a wider load finger

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_cmrr_agrees_with_the_offset_shift_of_two_operating_points(tmp_path, kit_name):
    line, wider = WIDER_LOAD[kit_name]
    text = schematic(kit_name)
    assert text.count(line + "\n") == 1
    text = text.replace(line + "\n", wider + "\n")
    bench = bench_figures(kit_name, "cmrr", text, tmp_path / "bench")["cmrr_db"]

    points = deck_figures(kit_name, "cmrr_dc.sp", text, tmp_path / "dc")
    assert points["vin_step_mv"] == pytest.approx(50, abs=1e-6)
    # The follower's output misses its input by its own gain error as well, so that part
    # (the output's shortfall for a step on inn that moves it as far) is taken out first.
    gain_error = points["out_shortfall_mv"] / -points["inn_step_mv"]
    shift = points["vos_high_mv"] - points["vos_low_mv"] + gain_error * points["vin_step_mv"]
    reference = 20 * math.log10(points["vin_step_mv"] / abs(shift))
    print(f"{kit_name}: bench {bench:.2f} dB, operating points {reference:.2f} dB")
    assert bench == pytest.approx(reference, abs=3)


# operating-point check at 50 mV

@pytest.fixture(scope="module")
def clean_offset(tmp_path_factory):
    return deck_figures("sky130", "cmrr_dc.sp", schematic("sky130"), tmp_path_factory.mktemp("clean"))["vos_low_mv"]


@pytest.mark.parametrize("bench", ["psrr", "cmrr"])
@pytest.mark.parametrize("target, fails", [(50.5, True), (-50.5, True), (49.5, False)])
def test_operating_point_just_past_50_mv_fails(clean_offset, tmp_path, bench, target, fails):
    result = bench_run("sky130", bench, with_input_step(schematic("sky130"), target - clean_offset), tmp_path / "run")
    if fails:
        assert result.returncode == 1
        assert f"{bench} bench:" in result.stdout + result.stderr
    else:
        assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("bench", ["psrr", "cmrr"])
def test_netlist_without_the_opamp_subcircuit_fails(tmp_path, bench):
    text = re.sub(r"^\.subckt opamp ", ".subckt opamp_core ", schematic("sky130"), flags=re.MULTILINE)
    result = bench_run("sky130", bench, text, tmp_path)
    assert result.returncode == 1
    assert "the netlist has no subcircuit opamp" in result.stderr
