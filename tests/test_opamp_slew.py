import os
import re
import sys

import pytest

from onepair import Kit, spice
from stand_ins import DRIVER, ROOT, SIZES, follower_values, schematic, stand_in_run

LOAD_F = 2e-12


# A transconductance into the bench's load, clamped at the rise and fall currents, so each
# edge slews at exactly its current over 2 pF.
SLEWING = """.subckt opamp inp inn out vdd vss
Bslew vss out i = max(-{fall}, min({rise}, 1m * (v(inp) - v(inn) + {offset})))
.ends opamp
"""

# an ideal follower clamped between two levels
CLAMPED = """.subckt opamp inp inn out vdd vss
Bout out vss v = max({low}, min({high}, v(inp)))
.ends opamp
"""

# an ideal follower behind a matched delay line
DELAYED = """.subckt opamp inp inn out vdd vss
Tline inp vss far vss z0=1k td={delay}
Rmatch far vss 1k
Eout out vss far vss 1
.ends opamp
"""


def slew_run(kit_name, path, folder):
    """The slew bench through its driver at tt, as signoff runs it."""
    command = [sys.executable, DRIVER, "slew", "--kit", kit_name, "--sizes", os.path.join(ROOT, SIZES[kit_name])]
    return spice.command_bench(Kit(kit_name), command, str(path), str(folder))


def instances(text, prefix):
    """Netlist lines whose instance name starts with `prefix`."""
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def probe(kit, words, parameter):
    """The @ name of one parameter of a MOS instance of the op-amp, on the schematic."""
    name, model = words[0].lower(), words[5]
    if kit.short_name == "sky130":
        return f"@m.xdut.{name}.m{model}[{parameter}]"
    return f"@n.xdut.{name}.n{model}[{parameter}]"


def operating_point(kit, path, folder, probes):
    """Values of `probes` (name to @ expression) in the follower at VDD/2, at tt."""
    return follower_values(kit, path, folder, probes)


def summed_current(kit, path, folder, prefix):
    """Drain current of every finger named `prefix`, summed, in A."""
    fingers = instances(path.read_text(), prefix)
    assert fingers, f"the netlist has no instance {prefix}*"
    parameter = "id" if kit.short_name == "sky130" else "ids"
    probes = {f"finger{index}": probe(kit, words, parameter) for index, words in enumerate(fingers)}
    return sum(operating_point(kit, path, folder, probes).values())


def miller_f(kit, path):
    """Cc from the netlist: every unit on the zero node, at the kit's typical MIM density."""
    units = [words for words in instances(path.read_text(), "Xcc_") if words[1] == "zero"]
    assert units, "the netlist has no Cc unit on the zero node"
    total_ff = 0.0
    for words in units:
        sizes = dict(re.match(r"(\w+)=([0-9.]+)u?$", word).groups() for word in words[4:])
        total_ff += kit.mim_capacitance(round(float(sizes["w"]) * 1000), round(float(sizes["l"]) * 1000))
    return total_ff * 1e-15


# base point at tt

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_both_edges_follow_the_tail_current_over_cc(tmp_path, kit_name):
    """Each edge within 25 % of I5/Cc, so a bench off by a factor of 2 either way fails."""
    kit = Kit(kit_name)
    path = schematic(kit_name, tmp_path / "netlist")
    result = slew_run(kit_name, path, tmp_path / "slew")
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    hand = summed_current(kit, path, tmp_path / "op", "Xtail_B") / miller_f(kit, path) / 1e6
    print(f"{kit_name}: I5/Cc {hand:.3f} V/us, rise {figures['sr_rise_v_us']}, fall {figures['sr_fall_v_us']}")
    assert figures["sr_rise_v_us"] == pytest.approx(hand, rel=0.25)
    assert figures["sr_fall_v_us"] == pytest.approx(hand, rel=0.25)
    assert figures["sr_v_us"] == min(figures["sr_rise_v_us"], figures["sr_fall_v_us"])


def test_weak_sink_slows_the_falling_edge_alone(tmp_path):
    """With one of M7's eight fingers left, I7 is under I5, so M6 turns off on the falling edge
    and M7 alone discharges the load and Cc: the fall reads I7/(CL + Cc) and the rise still I5/Cc."""
    kit = Kit("sky130")
    path = schematic("sky130", tmp_path / "netlist",
                     lambda text: "".join(line for line in text.splitlines(True)
                                          if not re.match(r"Xsink_A[2-9] ", line)))
    result = slew_run("sky130", path, tmp_path / "slew")
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    cc = miller_f(kit, path)
    rise = summed_current(kit, path, tmp_path / "op_tail", "Xtail_B") / cc / 1e6
    fall = summed_current(kit, path, tmp_path / "op_sink", "Xsink_A") / (LOAD_F + cc) / 1e6
    print(f"rise {figures['sr_rise_v_us']} against {rise:.3f}, fall {figures['sr_fall_v_us']} against {fall:.3f} V/us")
    assert fall < rise / 3
    assert figures["sr_rise_v_us"] == pytest.approx(rise, rel=0.25)
    assert figures["sr_fall_v_us"] == pytest.approx(fall, rel=0.15)
    assert figures["sr_v_us"] == figures["sr_fall_v_us"]


# stand-ins with known edges

@pytest.mark.parametrize("rise_ua, fall_ua", [(10, 20), (20, 10)])
def test_each_edge_reads_its_own_current_over_the_load(tmp_path, rise_ua, fall_ua):
    text = SLEWING.format(rise=f"{rise_ua}u", fall=f"{fall_ua}u", offset=0)
    result = stand_in_run("slew", text, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    assert figures["sr_rise_v_us"] == pytest.approx(rise_ua * 1e-6 / LOAD_F / 1e6, rel=0.01)
    assert figures["sr_fall_v_us"] == pytest.approx(fall_ua * 1e-6 / LOAD_F / 1e6, rel=0.01)
    assert figures["sr_v_us"] == pytest.approx(5, rel=0.01)


@pytest.mark.parametrize("offset_mv, passes", [(45, True), (55, False), (-55, False)])
def test_follower_off_its_input_prints_no_figure(tmp_path, offset_mv, passes):
    result = stand_in_run("slew", SLEWING.format(rise="20u", fall="20u", offset=offset_mv / 1000), tmp_path)
    print(result.stdout, result.stderr)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "the follower's output is" in result.stderr
        assert "sr_v_us" not in spice.figures(result.stdout)


# The crossings lie at 0.35 and 0.65 of VDD, 0.63 and 1.17 V. A floor above 0.63 V leaves
# the rising edge no 20 % crossing.
@pytest.mark.parametrize("low, high, passes", [(0, 1.18, True), (0, 1.16, False), (0.62, 1.8, True), (0.64, 1.8, False)])
def test_clamped_output_that_misses_a_crossing_fails(tmp_path, low, high, passes):
    result = stand_in_run("slew", CLAMPED.format(low=low, high=high), tmp_path)
    print(result.stdout, result.stderr)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "the rising edge does not cross 20 % and then 80 %" in result.stderr
        assert "ngspice exited with status 1" in result.stderr


# The falling edge has 4 us to cover 0.72 V down to 0.63 V, which takes 0.36 uA into 2 pF.
@pytest.mark.parametrize("fall_ua, passes", [(0.4, True), (0.32, False)])
def test_falling_edge_that_ends_after_the_run_fails(tmp_path, fall_ua, passes):
    result = stand_in_run("slew", SLEWING.format(rise="20u", fall=f"{fall_ua}u", offset=0), tmp_path)
    print(result.stdout, result.stderr)
    assert (result.returncode == 0) == passes
    if passes:
        assert spice.figures(result.stdout)["sr_fall_v_us"] == pytest.approx(fall_ua / 2, rel=0.01)
    else:
        assert "the falling edge does not cross 80 % and then 20 %" in result.stderr


# The input falls 4 us after it rises.
@pytest.mark.parametrize("delay_us, passes", [(3.9, True), (4.1, False)])
def test_rising_edge_must_end_before_the_input_falls(tmp_path, delay_us, passes):
    result = stand_in_run("slew", DELAYED.format(delay=f"{delay_us}u"), tmp_path)
    print(result.stdout, result.stderr)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "before the input falls" in result.stderr


def test_netlist_without_the_op_amp_fails(tmp_path):
    text = SLEWING.format(rise="20u", fall="20u", offset=0).replace("opamp", "amplifier")
    result = stand_in_run("slew", text, tmp_path)
    assert result.returncode == 1
    assert "the netlist has no subcircuit opamp" in result.stderr
