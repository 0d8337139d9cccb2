"""The op bench's currents and node voltages and the loop bench's gbw_mhz, each against a second
simulation or a hand calculation at tt on the schematic, tight enough to catch a factor of 2 or a
swapped sense."""

import importlib.util
import math
import os
import sys

import pytest

from onepair import Kit, spice
from onepair.blocks.opamp import Opamp

from stand_ins import DRIVER, ROOT, SIZES, follower_values, schematic, stand_in_run

specification = importlib.util.spec_from_file_location("opamp_bench", DRIVER)
opamp_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(opamp_bench)

KITS = sorted(SIZES)
# the @ name of a MOS finger's instance inside the op-amp, and its drain current's parameter
DEVICES = {"sky130": ("m", {"nmos": "msky130_fd_pr__nfet_01v8", "pmos": "msky130_fd_pr__pfet_01v8"}, "id"),
           "sg13g2": ("n", {"nmos": "nsg13_lv_nmos", "pmos": "nsg13_lv_pmos"}, "ids")}


def instance_names(text, subcircuit, prefixes):
    """Instance names of the subcircuit's devices whose names begin with one of `prefixes`, dummies left out."""
    names, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == subcircuit
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(prefixes) and "DUMMY" not in words[0]:
            names.append(words[0])
    return names


def current_sum(kit, path_to, names, device):
    """The expression of the summed drain-current magnitude of the fingers `names` at `path_to` (xdut or xdut.xbias)."""
    prefix, models, parameter = DEVICES[kit.short_name]
    return " + ".join(f"abs(@{prefix}.{path_to}.{name.lower()}.{models[device]}[{parameter}])" for name in names)


def op_bench(kit_name, path, folder):
    command = [sys.executable, DRIVER, "op", "--kit", kit_name, "--sizes", os.path.join(ROOT, SIZES[kit_name])]
    return spice.command_bench(Kit(kit_name), command, str(path), str(folder))


# the probes in series with M7

@pytest.mark.parametrize("kit_name", KITS)
def test_sink_probes_take_every_finger_of_m7_and_nothing_else(kit_name, tmp_path):
    text = schematic(kit_name, tmp_path).read_text()
    sink = instance_names(text, "opamp", ("Xsink_A",))
    probed, probes = opamp_bench.probe_sink(text)
    assert len(probes) == len(sink) > 0
    lines = probed.splitlines()
    for index, name in enumerate(sink, start=1):
        device = next(line for line in lines if line.startswith(name + " "))
        assert device.split()[1] == f"sink_probe{index}"
    # M8 (the diode on nbias), M5 (on tail), the dummies and the cascode keep their drains
    for line in lines:
        if line.startswith(("Xtail_", "Xcascode_", "Xsink_DUMMY", "Xpair_", "Xdriver_")):
            assert "_probe" not in line, line
    # both probes on one netlist, in either order, give the same fingers
    _, tail_first = opamp_bench.probe_tail(text)
    _, sink_after = opamp_bench.probe_sink(opamp_bench.probe_tail(text)[0])
    assert sink_after == probes and len(tail_first) == len(instance_names(text, "opamp", ("Xtail_B",)))


def test_sink_probe_takes_pieces_of_extracted_nets():
    text = (".subckt opamp inp inn out vdd vss\nX1 out__2 nbias__1 vss__3 vss nfet w=1 l=1\n"
            "X2 nbias nbias vss vss nfet w=1 l=1\nX3 tail__1 nbias vss vss nfet w=1 l=1\n"
            "X4 out nbias vdd vss nfet w=1 l=1\n.ends opamp\nX5 out nbias vss vss nfet w=1 l=1\n")
    probed, probes = opamp_bench.probe_sink(text)
    assert probes == ["vsink_probe1"]
    assert "vsink_probe1 out__2 sink_probe1 0" in probed.splitlines()
    assert 'set sink_current = "i(v.xdut.vsink_probe1)"' in opamp_bench.probe_lines([], 4, probes)


def test_op_bench_fails_on_a_stand_in_without_m7(tmp_path):
    """The loop bench's ideal op-amp has a stand-in tail and no second stage of transistors, so the
    op bench cannot print i7_ua and says so in one line, rather than printing a current of 0."""
    with open(os.path.join(ROOT, "tests", "cases", "opamp_loop", "ideal.spice")) as stream:
        text = stream.read()
    result = stand_in_run("op", text, tmp_path)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "has no finger of M7" in result.stderr, result.stderr
    assert result.stdout == ""


# the op bench's figures against a direct operating point of the schematic

@pytest.mark.parametrize("kit_name", KITS)
def test_op_figures_against_a_direct_operating_point(kit_name, tmp_path):
    kit = Kit(kit_name)
    path = schematic(kit_name, tmp_path)
    text = path.read_text()
    result = op_bench(kit_name, path, tmp_path / "bench")
    assert result.returncode == 0, result.stderr
    bench = spice.figures(result.stdout)

    reference = instance_names(text, "bias", ("Xcore_pmos_", "Xpull_up_"))
    probes = {"i7": current_sum(kit, "xdut", instance_names(text, "opamp", ("Xsink_A",)), "nmos"),
              "i5": current_sum(kit, "xdut", instance_names(text, "opamp", ("Xtail_B",)), "nmos"),
              "i6": current_sum(kit, "xdut", instance_names(text, "opamp", ("Xdriver_A",)), "pmos"),
              "legs": current_sum(kit, "xdut.xbias", reference, "pmos"),
              "vmirror": "v(xdut.mirror)", "vstage1": "v(xdut.stage1)", "vout": "v(out)"}
    direct = follower_values(kit, path, tmp_path / "op", probes)
    print(kit_name, bench, direct)

    # the probes' currents flow into the drains, so their sum is positive
    assert bench["i7_ua"] == pytest.approx(1e6 * direct["i7"], rel=0.002)
    assert bench["i5_ua"] == pytest.approx(1e6 * direct["i5"], rel=0.002)
    # M6 feeds M7 alone; M1's and M2's halves of the tail, and the reference's PMOS legs
    assert bench["i7_ua"] == pytest.approx(1e6 * direct["i6"], rel=0.002)
    assert bench["idd_ua"] == pytest.approx(bench["i5_ua"] + bench["i7_ua"] + 1e6 * direct["legs"], rel=0.01)
    assert bench["vmirror_v"] == pytest.approx(direct["vmirror"], abs=0.5e-3)
    assert bench["vstage1_v"] == pytest.approx(direct["vstage1"], abs=0.5e-3)
    # M1's drain is the diode side, M2's drives M6: the two differ by no more than the mirror's
    # VDS mismatch, and both sit between the rails, below VDD by at least a PMOS threshold
    vdd = 1.8 if kit.short_name == "sky130" else 1.2
    for name in ("vmirror_v", "vstage1_v"):
        assert 0.2 < bench[name] < vdd - 0.3, name


# gbw_mhz against gm1 / (2 pi Cc) on the base point

@pytest.mark.parametrize("kit_name", KITS)
def test_gbw_against_gm1_over_cc(kit_name, tmp_path):
    """On the -20 dB/decade slope the follower's loop gain is gm1 / (s Cc). The bench reads 3 to 9 %
    under that at tt (Cc's wiring and M6's Cgd add to Cc), and 15 % catches a factor of 2 or of 10."""
    kit = Kit(kit_name)
    amplifier = Opamp.from_file(os.path.join(ROOT, SIZES[kit_name]), kit_name)
    path = schematic(kit_name, tmp_path)
    prefix, models, _ = DEVICES[kit.short_name]
    pair = instance_names(path.read_text(), "opamp", ("Xpair_A",))
    direct = follower_values(kit, path, tmp_path / "op",
                             {"gm1": " + ".join(f"@{prefix}.xdut.{name.lower()}.{models['nmos']}[gm]" for name in pair)})
    command = [sys.executable, DRIVER, "loop", "--kit", kit_name, "--sizes", os.path.join(ROOT, SIZES[kit_name])]
    result = spice.command_bench(kit, command, str(path), str(tmp_path / "bench"))
    assert result.returncode == 0, result.stderr
    bench = spice.figures(result.stdout)
    hand = direct["gm1"] / (2 * math.pi * amplifier.sizes["cc_pf"] * 1e-12) / 1e6
    print(kit_name, bench, f"gm1/(2 pi Cc) {hand:.3f} MHz")
    assert bench["gbw_mhz"] == pytest.approx(hand, rel=0.15)
    # above the first pole, GBW and the UGF agree within the second pole's pull
    assert bench["gbw_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.25)
