"""The sizing's equations against ngspice on the base points, at tt on SKY130 and at tt and slow on
SG13G2, with the tolerances of the side-by-side table (onepair.sizing.compare.TOLERANCES)."""

import os
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.opamp import Opamp
from onepair.sizing import compare, corners
from onepair.sizing.equations import Equations

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
SIZES = {"sky130": "cells/opamp_base_sky130.toml", "ihp-sg13g2": "cells/opamp_base_sg13g2.toml"}
CASES = [("sky130", "tt"), ("ihp-sg13g2", "tt"), ("ihp-sg13g2", "slow")]
BENCHES = ("loop", "op", "slew")
FIGURES = sorted(compare.TOLERANCES)

# figures that miss their tolerance, each with the run that showed it
MISSES = {
    ("ihp-sg13g2", "slow", "sr_v_us"): "equations 9.00 V/us against 7.72: the rising edge ends with M2's drain in "
                                       "triode, which the steering model does not hold (a1b6f5e)",
}


def bench_figures(kit_name, corner_name, folder):
    """Every figure of the loop, op and slew benches at one corner, through the bench driver."""
    kit = Kit(kit_name)
    corner = next(corner for corner in corners.read(kit_name) if corner["name"] == corner_name)
    amplifier = Opamp.from_file(os.path.join(ROOT, SIZES[kit_name]), kit_name)
    folder.mkdir(parents=True)
    schematic = folder / "opamp.spice"
    schematic.write_text(netlist.opamp(amplifier))
    found = {}
    for bench in BENCHES:
        run = folder / bench
        run.mkdir()
        header = run / "header.spice"
        header.write_text(spice.header(kit, corner["process"], corner["temp"], corner["vdd"], corner["res"]))
        environment = spice.environment(kit, str(run))
        environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(schematic), SIGNOFF_DIR=str(run))
        result = subprocess.run([sys.executable, DRIVER, bench, "--kit", kit_name, "--sizes",
                                 os.path.join(ROOT, SIZES[kit_name])], cwd=ROOT, capture_output=True, text=True,
                                env=environment, timeout=600)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        found.update(spice.figures(result.stdout))
    return amplifier, found


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("equations")
    models = {}
    result = {}
    for kit_name, corner_name in CASES:
        amplifier, simulated = bench_figures(kit_name, corner_name, folder / f"{Kit(kit_name).short_name}_{corner_name}")
        models.setdefault(kit_name, Equations(kit_name))
        result[(kit_name, corner_name)] = (models[kit_name].predict(amplifier, corner_name), simulated)
    return result


def cases():
    for kit_name, corner_name in CASES:
        for figure in FIGURES:
            reason = MISSES.get((kit_name, corner_name, figure))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(kit_name, corner_name, figure, marks=marks, id=f"{kit_name}-{corner_name}-{figure}")


@pytest.mark.parametrize("kit_name, corner_name, figure", list(cases()))
def test_equations_within_tolerance_of_ngspice(figures, kit_name, corner_name, figure):
    predicted, simulated = figures[(kit_name, corner_name)]
    difference, tolerance, within = compare.judge(figure, predicted[figure], simulated[figure])
    print(f"{kit_name} {corner_name} {figure}: equations {predicted[figure]:.4g}, ngspice {simulated[figure]:.4g}, "
          f"{difference} (tolerance {tolerance})")
    assert within, f"{figure}: equations {predicted[figure]:.4g} against ngspice {simulated[figure]:.4g}"
