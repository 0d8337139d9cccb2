"""The sizing's equations against ngspice on the base points, at tt on SKY130 and at tt and slow on
SG13G2, with the tolerances of the side-by-side table (onepair.sizing.compare.TOLERANCES)."""

import argparse
import os
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.opamp import Opamp
from onepair.sizing import compare, corners
from onepair.sizing import equations as equations_module
from onepair.sizing.equations import Equations
from onepair.sizing.tables import TableError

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


# the equations' own pieces

def test_cubic_poles_of_a_known_polynomial():
    """(1 + s/1e4)(1 + s/1e8)(1 + s/3e8), whose coefficients come in any order of its poles."""
    poles = (1e4, 1e8, 3e8)
    for order in (poles, poles[::-1]):
        a1 = sum(1 / pole for pole in order)
        a2 = sum(1 / (order[i] * order[j]) for i in range(3) for j in range(i + 1, 3))
        a3 = 1 / (order[0] * order[1] * order[2])
        found = equations_module._cubic_poles(a1, a2, a3)
        assert [abs(pole) for pole in found] == pytest.approx(sorted(poles), rel=1e-9)


def test_cubic_poles_of_a_complex_pair():
    """(1 + s/1e4)(1 + s/(q w0) + (s/w0)^2) with w0 = 1e8 and q = 2 leaves a pair at 1e8 rad/s."""
    w0, q = 1e8, 2.0
    a1 = 1 / 1e4 + 1 / (q * w0)
    a2 = 1 / w0 ** 2 + 1 / (1e4 * q * w0)
    a3 = 1 / (1e4 * w0 ** 2)
    first, second, third = equations_module._cubic_poles(a1, a2, a3)
    assert first == pytest.approx(1e4, rel=1e-9)
    assert abs(second) == pytest.approx(w0, rel=1e-9) and abs(third) == pytest.approx(w0, rel=1e-9)
    assert second == pytest.approx(third.conjugate(), rel=1e-9) and second.real > 0


def test_right_half_plane_pole_fails():
    """1 - s/1e6 has its root in the right half-plane."""
    with pytest.raises(TableError, match="right half-plane"):
        equations_module._cubic_poles(-1e-6, 1e-20, 1e-36)


@pytest.mark.parametrize("edges, slower", [((8.0, 9.0), 8.0), ((9.0, 8.0), 8.0)])
def test_slew_rate_is_the_slower_edge(monkeypatch, edges, slower):
    model = Equations("ihp-sg13g2")
    point = equations_module.Point(model, Opamp.from_file(os.path.join(ROOT, SIZES["ihp-sg13g2"])), model.corners["tt"])
    monkeypatch.setattr(point, "edges", lambda: edges)
    assert point.slew() == slower


def test_missing_table_folder_exits_2_with_one_line(tmp_path, capsys):
    arguments = argparse.Namespace(kit="ihp-sg13g2", compare=os.path.join(ROOT, SIZES["ihp-sg13g2"]), jobs=2,
                                   output=None, figures=os.path.join(ROOT, "tests", "cases", "size_compare",
                                                                     "opamp_sg13g2"))
    status = compare.command(arguments, equations=lambda short: Equations(short, folder=str(tmp_path)))
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2 and len(error) == 1 and "cannot be read" in error[0], error


@pytest.mark.parametrize("table, edit, message", [
    ("sg13g2_mismatch.csv", lambda text: text.replace("nmos,1,", "nmos,1"), "fields"),
    ("sg13g2_passives.csv", lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no corner slow_cold"),
    ("sg13g2.csv", lambda text: text, "holds no rows"),
])
def test_garbled_table_fails(tmp_path, table, edit, message):
    for name in ("sg13g2.csv", "sg13g2_mismatch.csv", "sg13g2_passives.csv"):
        source = os.path.join(ROOT, "onepair", "sizing", "tables", name)
        if name == table and name == "sg13g2.csv":
            with open(source) as stream:
                text = stream.readline() + stream.readline()
        else:
            with open(source) as stream:
                text = stream.read()
        (tmp_path / name).write_text(edit(text) if name == table else text)
    with pytest.raises(TableError, match=message):
        Equations("ihp-sg13g2", folder=str(tmp_path))


def test_unknown_corner_fails():
    model = Equations("ihp-sg13g2")
    with pytest.raises(TableError, match="no corner 'slow_hot'"):
        model.predict(Opamp.from_file(os.path.join(ROOT, SIZES["ihp-sg13g2"])), "slow_hot")


def test_operating_point_outside_the_table_fails():
    """A kept bias past the table's VSB, VGS or VDS would take the edge's values, so it fails;
    a VDS under the least one is inside, where the current takes the shape of weak inversion."""
    model = Equations("ihp-sg13g2")
    device = equations_module.Transistor(model.table, "nmos", "tt", 4.0, 8, 5.0)
    grid = model.table.grid
    device.bias(0.3, grid["vds"][0] / 2, grid["devices"]["nmos"]["vsb"][-1])
    for vgs, vds, vsb in ((0.3, 0.3, grid["devices"]["nmos"]["vsb"][-1] + 0.01), (grid["vgs"][-1] + 0.01, 0.3, 0.0),
                          (0.3, grid["vds"][-1] + 0.01, 0.0)):
        with pytest.raises(TableError, match="lies outside the table"):
            device.bias(vgs, vds, vsb)
