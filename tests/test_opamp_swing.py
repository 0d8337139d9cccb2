import math
import os
import re
import sys

import pytest

from onepair import Kit, spice
from stand_ins import DRIVER, ROOT, SIZES, follower_values, schematic, stand_in_run

THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19


# Output VDD/2 + S tanh(A d / S) for an input difference d, with its own S on each side. Its
# gain A (1 - x^2) at VDD/2 + x S is 6 dB down at x = sqrt(1 - 10^(-6/20)). At the default
# tolerance the DC solution of so steep a transfer lands about 5 mV off it, so the stand-in
# tightens the tolerance (the base point's figures do not move with it).
SATURATING = """.option reltol=1e-6
.subckt opamp inp inn out vdd vss
Bout out vss v = v(vdd) / 2 + ((v(inp) - v(inn)) > 0 ? {high} : {low})
.ends opamp
"""
EDGE_FRACTION = math.sqrt(1 - 10 ** (-6 / 20))


def side(gain, swing):
    """One side of the stand-in's transfer: saturating at `swing`, or linear when it is None."""
    if swing is None:
        return f"{gain} * (v(inp) - v(inn))"
    return f"{swing} * tanh({gain} * (v(inp) - v(inn)) / {swing})"


def stand_in(gain=1000, high=0.6, low=0.6):
    return SATURATING.format(high=side(gain, high), low=side(gain, low))


def swing_run(kit_name, path, folder):
    """The swing bench through its driver at tt, as signoff runs it."""
    command = [sys.executable, DRIVER, "swing", "--kit", kit_name, "--sizes", os.path.join(ROOT, SIZES[kit_name])]
    result = spice.command_bench(Kit(kit_name), command, str(path), str(folder))
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout)


def saturation_voltages(kit, path, folder):
    """Saturation voltage of the first finger of M6, M7 and (SG13G2) M7c, in the follower at VDD/2 at tt."""
    text = path.read_text()
    parameter = "vdsat" if kit.short_name == "sky130" else "vdss"
    probes = {}
    for part in ("driver", "sink", "cascode"):
        words = next((line.split() for line in text.splitlines() if line.startswith(f"X{part}_A1 ")), None)
        if words is None:
            continue
        name, model = words[0].lower(), words[5]
        prefix = "m" if kit.short_name == "sky130" else "n"
        probes[part] = f"@{prefix}.xdut.{name}.{prefix}{model}[{parameter}]"
    assert "driver" in probes and "sink" in probes, "the netlist has no M6 or M7"
    return follower_values(kit, path, folder, probes, "Saturation voltages of the output devices")


def narrower_driver(text):
    """M6 and its dummies at a quarter of their finger width."""
    return re.sub(r"^(Xdriver_\w+ .*) w=([0-9.]+)(u?) ",
                  lambda match: f"{match.group(1)} w={float(match.group(2)) / 4:g}{match.group(3)} ", text,
                  flags=re.MULTILINE)


def run_pair(kit_name, folder, edit=None):
    """The swing bench's figures and the saturation voltages of one netlist."""
    kit = Kit(kit_name)
    path = schematic(kit_name, folder / "netlist", edit)
    return swing_run(kit_name, path, folder / "swing"), saturation_voltages(kit, path, folder / "op"), path


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    """Runs of the base point by kit, each made once for the module."""
    runs = {}

    def run(kit_name):
        if kit_name not in runs:
            runs[kit_name] = run_pair(kit_name, tmp_path_factory.mktemp(Kit(kit_name).short_name))
        return runs[kit_name]
    return run


# base point at tt

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_headrooms_follow_the_saturation_voltages(base, kit_name):
    """A single device's gain is 6 dB down about 4 UT inside its saturation voltage at tt. The
    SG13G2 stack is 6 dB down near the sum of its two saturation voltages, because M7's long
    channel still holds the output once M7c has left saturation. Both hold within 30 %, which a
    bench off by a factor of 2 either way does not."""
    figures, saturation, _ = base(kit_name)
    high = saturation["driver"] + 4 * THERMAL_V
    if "cascode" in saturation:
        low = saturation["sink"] + saturation["cascode"]
    else:
        low = saturation["sink"] + 4 * THERMAL_V
    print(f"{kit_name}: {saturation}, high {figures['headroom_high_v']} against {high:.4f}, "
          f"low {figures['headroom_low_v']} against {low:.4f}")
    assert figures["headroom_high_v"] == pytest.approx(high, rel=0.3)
    assert figures["headroom_low_v"] == pytest.approx(low, rel=0.3)


def test_narrower_driver_raises_the_high_headroom_alone(base, tmp_path):
    figures, saturation, _ = base("sky130")
    narrow_figures, narrow_saturation, path = run_pair("sky130", tmp_path, narrower_driver)
    assert path.read_text().count(" w=2 l=0.5") == 10
    print(f"base {figures}, {saturation}\nnarrow {narrow_figures}, {narrow_saturation}")
    assert narrow_saturation["driver"] > 1.5 * saturation["driver"]
    assert narrow_figures["headroom_high_v"] > figures["headroom_high_v"] + 0.05
    assert narrow_figures["headroom_low_v"] == pytest.approx(figures["headroom_low_v"], abs=0.01)


# stand-ins with a known gain curve

@pytest.mark.parametrize("high, low", [(0.6, 0.6), (0.6, 0.3), (0.3, 0.6)])
def test_headrooms_land_on_the_6_db_points_of_each_side(tmp_path, high, low):
    result = stand_in_run("swing", stand_in(high=high, low=low), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    assert figures["gain_mid_db"] == pytest.approx(60, abs=0.01)
    assert figures["headroom_high_v"] == pytest.approx(0.9 - EDGE_FRACTION * high, abs=0.002)
    assert figures["headroom_low_v"] == pytest.approx(0.9 - EDGE_FRACTION * low, abs=0.002)


@pytest.mark.parametrize("high, low, name", [(None, 0.6, "high"), (0.6, None, "low")])
def test_side_that_never_loses_6_db_fails(tmp_path, high, low, name):
    result = stand_in_run("swing", stand_in(high=high, low=low), tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert f"the gain stays within 6 dB of its value at VDD/2 up to the end of the {name} side" in result.stderr
    assert "headroom_high_v" not in spice.figures(result.stdout)


def test_point_whose_ac_run_fails_stops_the_scan(tmp_path):
    """Above 1.2 V at the output a floating node makes the matrix singular."""
    floating = stand_in().replace(".ends opamp", "Ifeed vss loose 1u\n"
                                  "Bhold loose vss i = v(loose) * (v(out) < 1.2 ? 1 : 0)\n.ends opamp")
    result = stand_in_run("swing", floating, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "ngspice exited with status 1" in result.stderr
    assert "swing bench: the AC run with the source at 0.59 V failed" in (tmp_path / "ngspice.out").read_text()


@pytest.mark.parametrize("gain, passes", [(2.1, True), (1.9, False)])
def test_gain_at_mid_supply_under_6_db_fails(tmp_path, gain, passes):
    result = stand_in_run("swing", stand_in(gain=gain, high=0.2, low=0.2), tmp_path)
    print(result.stdout, result.stderr)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "the open-loop gain at VDD/2 reads" in result.stderr


def test_dead_output_fails(tmp_path):
    result = stand_in_run("swing", ".subckt opamp inp inn out vdd vss\nVdead out vss 0.9\n.ends opamp\n", tmp_path)
    assert result.returncode == 1
    assert "the open-loop gain at VDD/2 reads -INF dB" in result.stderr


def test_output_off_mid_supply_fails(tmp_path):
    result = stand_in_run("swing", ".subckt opamp inp inn out vdd vss\nVdead out vss 0.96\n.ends opamp\n", tmp_path)
    assert result.returncode == 1
    assert "the output is 60 mV from VDD/2" in result.stderr


def test_netlist_without_the_op_amp_fails(tmp_path):
    result = stand_in_run("swing", stand_in().replace("opamp", "amplifier"), tmp_path)
    assert result.returncode == 1
    assert "the netlist has no subcircuit opamp" in result.stderr
