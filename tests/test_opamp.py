import importlib.util
import os
import subprocess
import sys

import pytest

from onepair import Kit, KitError, netlist, spice
from onepair.blocks.opamp import ESTIMATES, VARIABLES, Opamp, SizesError, array_fingers, fingers, read_sizes, zero_resistor
from onepair.primitives import patterns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
BASE = {"sky130": os.path.join(ROOT, "cells", "opamp_base_sky130.toml"),
        "ihp-sg13g2": os.path.join(ROOT, "cells", "opamp_base_sg13g2.toml")}
KITS = sorted(BASE)

specification = importlib.util.spec_from_file_location("opamp_bench", DRIVER)
opamp_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(opamp_bench)


def base(kit):
    return Opamp.from_file(BASE[kit])


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(".ends"))
    return lines[start + 1:end]


def instances(text, name, prefix):
    return [line.split() for line in subcircuit(text, name) if line.startswith(prefix)]


def total_w(kit, words):
    """Sum of W over instance lines, in um."""
    suffix = kit.module.SIZE_SUFFIX
    return sum(float(next(word for word in line if word.startswith("w="))[2:].rstrip(suffix)) for line in words)


# finger split

def test_fingers_split_a_width_on_the_grid(sky130):
    assert fingers(sky130, 32, 8, multiple=2) == (4, 8.0)
    assert fingers(sky130, 13, 8) == (2, 6.5)
    assert fingers(sky130, 4, 8, multiple=2) == (2, 2.0)
    assert fingers(sky130, 10, 3) == (4, 2.5)
    count, width = fingers(sky130, 1, 8, multiple=2)
    assert count == 2 and width == 0.5
    assert fingers(sky130, 7, 3)[1] == 2.335


def test_arrays_fill_equal_rows(sky130):
    assert array_fingers(sky130, 64, 8, 8) == (8, 8.0, "AAAAAAAA")
    assert array_fingers(sky130, 120, 5, 8) == (24, 5.0, "AAAAAAAA/AAAAAAAA/AAAAAAAA")
    count, _, pattern = array_fingers(sky130, 70, 5, 8)
    assert count == 14 and pattern == "AAAAAAA/AAAAAAA"


@pytest.mark.parametrize("kit", KITS)
def test_every_device_keeps_its_total_width(kit):
    amplifier = base(kit)
    kit_object = amplifier.kit
    text = netlist.opamp(amplifier)
    sizes = amplifier.sizes
    grid = 2 * kit_object.grid / 1000 * 24
    checks = [("Xpair_A", sizes["w1"]), ("Xpair_B", sizes["w1"]), ("Xload_A", sizes["w3"]), ("Xload_B", sizes["w3"]),
              ("Xtail_A", sizes["w5"]), ("Xtail_B", 4 * sizes["w5"]), ("Xdriver_A", sizes["w6"]), ("Xsink_A", sizes["w7"])]
    if amplifier.cascode:
        checks.append(("Xcascode_A", sizes["w7"]))
    for prefix, wanted in checks:
        assert abs(total_w(kit_object, instances(text, "opamp", prefix)) - wanted) <= grid, prefix


@pytest.mark.parametrize("kit", KITS)
def test_netlist_follows_the_parts_as_drawn(kit):
    amplifier = base(kit)
    text = netlist.opamp(amplifier)
    pair = amplifier.part("pair").parameters
    half = len(pair["pattern"].split("/")[0]) // 2
    assert pair["pattern"] == "A" * half + "B" * half + "/" + "B" * half + "A" * half
    assert len(instances(text, "opamp", "Xpair_A")) == len(instances(text, "opamp", "Xpair_B")) == 2 * half
    # two dummies for each of the quad's rows, and for each row of the mirrors and arrays
    assert len(instances(text, "opamp", "Xpair_DUMMY")) == 4
    tail = amplifier.part("tail").parameters
    assert len(instances(text, "opamp", "Xtail_B")) == 4 * len(instances(text, "opamp", "Xtail_A"))
    assert tail["ratio"][1] == 4 * tail["ratio"][0]
    rows = len(amplifier.part("driver").parameters["pattern"].split("/"))
    assert len(instances(text, "opamp", "Xdriver_DUMMY")) == 2 * rows
    load = amplifier.part("load").parameters
    assert patterns.counts(patterns.resolve(load["ratio"], "ABBA")) == {"A": load["ratio"][0], "B": load["ratio"][1]}

    # pins and the reference inside
    assert ".subckt opamp inp inn out vdd vss" in text.splitlines()
    bias_line = [line for line in subcircuit(text, "opamp") if line.startswith("Xbias ")]
    assert bias_line == ["Xbias vdd vss nbias cas bias" if amplifier.cascode else "Xbias vdd vss nbias bias"]


@pytest.mark.parametrize("kit", KITS)
def test_no_ideal_element_in_the_op_amp(kit):
    amplifier = base(kit)
    kit_object = amplifier.kit
    text = netlist.opamp(amplifier)
    models = {kit_object.model("nmos"), kit_object.model("pmos"), kit_object.mim_model(), "bias",
              kit_object.resistor_model(kit_object.nm(amplifier.style["rz_w"])),
              kit_object.resistor_model(kit_object.nm(amplifier.bias.sizes["resistor_w"]))}
    for name in ("opamp", "bias"):
        for line in subcircuit(text, name):
            if line.startswith("*"):
                continue
            words = line.split()
            assert words[0][0] == "X", line
            assert any(word in models for word in words), line


@pytest.mark.parametrize("kit", KITS)
def test_cc_is_the_asked_capacitance(kit):
    amplifier = base(kit)
    part = amplifier.part("cc")
    units = sum(part.parameters["groups"])
    from onepair.primitives import CapArray
    array = CapArray(amplifier.kit, **part.parameters)
    assert units % 8 == 0
    assert abs(units * array.unit_capacitance() / (1000 * amplifier.sizes["cc_pf"]) - 1) < 0.01
    assert part.nets == {"a": "zero", "b": "zero", "bot": "out"}


# Rz on the second pole

def test_zero_resistor_by_hand():
    # gm6 500 uS, C1 100 fF, C2 2 pF, Cc 1 pF: p2 = 5e-16 / 2.3e-24 = 2.174e8 rad/s, Rz = 2000 + 1 / (1e-12 p2)
    assert zero_resistor(500, 100, 2000, 1000) == pytest.approx(2000 + 2.3e-24 / 5e-16 / 1e-12, rel=1e-9)
    assert zero_resistor(500, 100, 2000, 1000) == pytest.approx(6600, rel=1e-3)
    # the zero 1 / (Cc (Rz - 1/gm6)) falls on the second pole
    rz = zero_resistor(700, 300, 2200, 1600)
    pole = 700e-6 * 1.6e-12 / (0.3e-12 * 2.2e-12 + 1.6e-12 * 2.5e-12)
    assert 1 / (1.6e-12 * (rz - 1 / 700e-6)) == pytest.approx(pole, rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_drawn_rz_has_the_derived_value(kit):
    amplifier = base(kit)
    kit_object = amplifier.kit
    resistors = [part for part in amplifier.parts if part.kind == "resistor"]
    assert resistors[0].nets["p"] == "stage1" and resistors[-1].nets["n"] == "zero"
    total = sum(kit_object.resistor_ohms(kit_object.nm(part.parameters["w"]), kit_object.nm(part.parameters["l"]))
                for part in resistors)
    assert abs(total / amplifier.rz_ohm - 1) < 0.005
    assert all(part.parameters["l"] <= 20 for part in resistors)


def test_long_rz_is_split_into_segments(sky130):
    sizes = dict(read_sizes(BASE["sky130"])["sizes"])
    estimates = dict(read_sizes(BASE["sky130"])["estimates"], gm6_us=50)
    amplifier = Opamp(sky130, sizes, estimates)
    resistors = [part for part in amplifier.parts if part.kind == "resistor"]
    assert len(resistors) > 1
    total = sum(sky130.resistor_ohms(sky130.nm(part.parameters["w"]), sky130.nm(part.parameters["l"])) for part in resistors)
    assert abs(total / amplifier.rz_ohm - 1) < 0.005


@pytest.mark.parametrize("kit", KITS)
def test_resistor_hand_value_against_ngspice(kit, tmp_path):
    """The kit's hand value of the Rz resistor against its card in an ngspice operating point at tt."""
    amplifier = base(kit)
    kit_object = amplifier.kit
    part = next(part for part in amplifier.parts if part.kind == "resistor")
    w, l = part.parameters["w"], part.parameters["l"]
    deck = (f"Rz against its hand value\n{spice.header(kit_object)}{netlist.resistor(kit_object, w, l)}"
            "I1 0 p 1u\nXdut p 0 0 resistor\n.control\nop\nlet r_ohm = v(p) / 1e-6\necho \"r_ohm = $&r_ohm\"\n.endc\n.end\n")
    (tmp_path / "rz.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rz.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=spice.environment(kit_object, str(tmp_path)), timeout=300)
    value = spice.figures(result.stdout)["r_ohm"]
    hand = kit_object.resistor_ohms(kit_object.nm(w), kit_object.nm(l))
    print(f"{kit}: Rz segment W {w} L {l}: ngspice {value:.0f} ohm, hand {hand:.0f} ohm")
    assert abs(value / hand - 1) < 0.03


# the cascode diode of SG13G2 (R26)

def test_cascode_diode_is_a_scaled_copy_of_m7c():
    amplifier = base("ihp-sg13g2")
    style = amplifier.style
    wanted = (amplifier.sizes["w7"] / style["cascode_l"]) * (amplifier.sizes["ibias_ua"] / 4 / amplifier.estimates["i7_ua"]) \
        / style["cascode_density"]
    drawn = amplifier.bias.cascode_w / amplifier.bias.cascode_l
    assert abs(drawn / wanted - 1) < 0.01
    cascode = amplifier.part("cascode").parameters
    sink = amplifier.part("sink").parameters
    assert cascode["w"] == sink["w"] and cascode["pattern"] == sink["pattern"] and cascode["l"] == 1.0

    # twice the second-stage current halves the diode's W/L
    estimates = dict(amplifier.estimates, i7_ua=2 * amplifier.estimates["i7_ua"])
    doubled = Opamp(amplifier.kit, amplifier.sizes, estimates)
    assert doubled.bias.cascode_w / doubled.bias.cascode_l == pytest.approx(drawn / 2, rel=0.01)


def test_sky130_has_no_cascode():
    amplifier = base("sky130")
    assert not amplifier.cascode
    with pytest.raises(KeyError):
        amplifier.part("cascode")
    assert amplifier.part("sink").parameters["nets"]["A"]["d"] == "out"


# sizes files

GOOD = """kit = "sky130"
[sizes]
w1 = 32.0
l1 = 1.0
w3 = 16.0
l3 = 3.0
w5 = 8.0
l5 = 2.0
w6 = 64.0
l6 = 0.5
w7 = 64.0
l7 = 1.0
cc_pf = 1.6
ibias_ua = 4.0
[estimates]
gm6_us = 600
c1_ff = 150
c2_ff = 2200
i7_ua = 43
"""


def test_good_sizes_file_reads(tmp_path):
    (tmp_path / "sizes.toml").write_text(GOOD)
    data = read_sizes(str(tmp_path / "sizes.toml"))
    assert set(data["sizes"]) == set(VARIABLES) and set(data["estimates"]) == set(ESTIMATES)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("kit = ", "is not TOML"),
    (GOOD.replace("[sizes]", "[size]"), "no [sizes] table"),
    (GOOD.replace("w3 = 16.0\n", ""), "lacks w3"),
    (GOOD.replace("w3 = 16.0", "w3 = 16.0\nw4 = 2.0"), "unknown w4"),
    (GOOD.replace("w3 = 16.0", "w3 = -16.0"), "w3 = -16.0 is not a positive number"),
    (GOOD.replace("w3 = 16.0", "w3 = \"16\""), "w3 = '16' is not a positive number"),
    (GOOD.replace("w3 = 16.0", "w3 = nan"), "is not a positive number"),
    (GOOD.replace("i7_ua = 43", "i7_ua = 0"), "i7_ua = 0 is not a positive number"),
    (GOOD.replace("kit = \"sky130\"\n", ""), "names no kit"),
])
def test_bad_sizes_files_fail(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizesError, match=message.replace("[", r"\[").replace("]", r"\]")):
        read_sizes(str(path))


def run(arguments, folder):
    return subprocess.run([sys.executable, "-m", "onepair", *arguments], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def test_opamp_command_writes_the_schematic(tmp_path):
    result = run(["opamp", "--kit", "sky130", "--sizes", BASE["sky130"], "-o", "out/opamp.spice"], tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "opamp.spice").read_text()
    assert text.startswith("* opamp: ") and "written by onepair.netlist" in text.splitlines()[0]
    assert text.splitlines()[1:] == netlist.opamp(base("sky130")).splitlines()


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "--sizes", BASE["sky130"]], "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2", "--sizes", BASE["sky130"]], "is for sky130, not ihp-sg13g2"),
    (["--kit", "sky130", "--sizes", "missing.toml"], "cannot be read"),
    (["--kit", "sky130", "--sizes", BASE["sky130"], "-o", "opamp.gds"], "must end in .spice"),
])
def test_bad_opamp_input_exits_2_with_one_line_and_no_file(tmp_path, arguments, message):
    output = [] if "-o" in arguments else ["-o", "build/opamp.spice"]
    result = run(["opamp", *arguments, *output], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


def test_opamp_output_folder_that_is_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run(["opamp", "--kit", "sky130", "--sizes", BASE["sky130"], "-o", "blocker/deeper/opamp.spice"], tmp_path)
    assert result.returncode == 2
    assert result.stderr == f"onepair: error: output folder {blocker / 'deeper'} cannot be made, since {blocker} is a file\n"
    assert os.listdir(tmp_path) == ["blocker"]


# the bench driver

NETLIST = ".subckt opamp inp inn out vdd vss\nX1 out inn vss vss nfet w=1 l=1\n.ends opamp\n"


def test_driver_takes_the_op_amp_with_its_five_pins():
    opamp_bench.check_netlist(NETLIST)
    with pytest.raises(opamp_bench.BenchError, match="no subcircuit opamp"):
        opamp_bench.check_netlist(NETLIST.replace("opamp", "amp"))
    with pytest.raises(opamp_bench.BenchError, match="has pins inn inp out vdd vss"):
        opamp_bench.check_netlist(NETLIST.replace("inp inn", "inn inp"))
    with pytest.raises(opamp_bench.BenchError, match="no subcircuit opamp"):
        opamp_bench.check_netlist("")


@pytest.mark.parametrize("output, message", [
    ("pm_deg = 60\n", "printed no dc_gain_db, ugf_mhz"),
    ("dc_gain_db = 80\nugf_mhz = 12\npm_deg = nan\n", "pm_deg reads 'nan'"),
    ("dc_gain_db = 80\nugf_mhz = 12\npm_deg = sixty\n", "pm_deg reads 'sixty'"),
    ("dc_gain_db = 80\nugf_mhz = 12\npm_deg = inf\n", "not a finite number"),
    ("dc_gain_db = 80\nugf_mhz = 12\npm_deg = 60\npm_deg = 61\n", "printed twice"),
    ("", "printed no dc_gain_db"),
])
def test_driver_refuses_a_missing_or_unreadable_figure(output, message):
    with pytest.raises(opamp_bench.BenchError, match=message):
        opamp_bench.figures(output, ["dc_gain_db", "ugf_mhz", "pm_deg"])


def test_driver_passes_other_figures_on():
    found = opamp_bench.figures("idd_ua = 71.7\nnote = 3\nword = x\n", ["idd_ua"])
    assert found == {"idd_ua": "71.7", "note": "3"}


# op bench

def bench(kit, name, netlist_path, folder):
    command = [sys.executable, DRIVER, name, "--kit", kit, "--sizes", BASE[kit]]
    return spice.command_bench(Kit(kit), command, str(netlist_path), str(folder))


def branch_deck(amplifier):
    """The follower at VDD/2 with every device current that flows from vdd summed by branch."""
    kit = amplifier.kit
    if kit.short_name == "sky130":
        prefix, models, current = "m", {"nmos": "msky130_fd_pr__nfet_01v8", "pmos": "msky130_fd_pr__pfet_01v8"}, "id"
    else:
        prefix, models, current = "n", {"nmos": "nsg13_lv_nmos", "pmos": "nsg13_lv_pmos"}, "ids"
    text = netlist.opamp(amplifier)
    terms = []
    # the reference's PMOS legs other than the one into M8, and its pull-up
    for line in subcircuit(text, "bias"):
        words = line.split()
        if words[0].startswith(("Xcore_pmos_", "Xpull_up_")) and "DUMMY" not in words[0] and words[1] != "out":
            terms.append(f"abs(@{prefix}.xdut.xbias.{words[0].lower()}.{models['pmos']}[{current}])")
    # M8, M5 and M7
    for line in subcircuit(text, "opamp"):
        words = line.split()
        if words[0].startswith(("Xtail_A", "Xtail_B", "Xsink_A")):
            terms.append(f"abs(@{prefix}.xdut.{words[0].lower()}.{models['nmos']}[{current}])")
    lines = ["Branch currents", spice.header(kit), text, "Vdd vdd 0 {vdd}", "Vin inp 0 {vdd/2}",
             "Xdut inp out out vdd 0 opamp", "CL out 0 2p", ".control", "set num_threads=1", "op",
             "let idd_ua = 1e6 * -i(vdd)", f"let branches_ua = 1e6 * ({' + '.join(terms)})",
             'echo "idd_ua = $&idd_ua"', 'echo "branches_ua = $&branches_ua"']
    if amplifier.cascode:
        lines += [f"let m7_sat_margin_mv = 1000 * (v(xdut.sink) - @n.xdut.xsink_a1.nsg13_lv_nmos[vdss])",
                  f"let m7c_sat_margin_mv = 1000 * (v(out) - v(xdut.sink) - @n.xdut.xcascode_a1.nsg13_lv_nmos[vdss])",
                  'echo "m7_sat_margin_mv = $&m7_sat_margin_mv"', 'echo "m7c_sat_margin_mv = $&m7c_sat_margin_mv"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("kit", KITS)
def test_supply_current_is_the_sum_of_the_branches(kit, tmp_path):
    """The op bench's idd_ua against the reference's legs, M8, M5 and M7 read from the devices."""
    amplifier = base(kit)
    path = tmp_path / "opamp.spice"
    path.write_text(netlist.opamp(amplifier))
    result = bench(kit, "op", path, tmp_path / "bench")
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)

    (tmp_path / "branches.sp").write_text(branch_deck(amplifier))
    second = subprocess.run(["ngspice", "-b", "branches.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=spice.environment(amplifier.kit, str(tmp_path)), timeout=300)
    branches = spice.figures(second.stdout)
    print(f"{kit}: op bench {figures}, branches {branches}")
    assert abs(figures["idd_ua"] / branches["branches_ua"] - 1) < 0.01
    assert abs(figures["idd_ua"] / branches["idd_ua"] - 1) < 0.001
    if amplifier.cascode:
        # the bench's replicas against the op-amp's own M7 and M7c
        for name in ("m7_sat_margin_mv", "m7c_sat_margin_mv"):
            assert abs(figures[name] - branches[name]) < 2, name


@pytest.mark.parametrize("change", ["removed", "starved"])
def test_op_bench_fails_without_its_tail_current(tmp_path, change):
    """With M5 removed, or with the reference's output leg cut from M8 and M5 so that the tail starves,
    the follower still finds an operating point near its input, and only the tail check catches it."""
    text = netlist.opamp(base("sky130"))
    if change == "removed":
        broken = "\n".join(line for line in text.splitlines() if not line.startswith("Xtail_B")) + "\n"
    else:
        broken = text.replace("Xbias vdd vss nbias bias", "Xbias vdd vss cut bias\nXload_cut cut cut vss vss "
                              "sky130_fd_pr__nfet_01v8 w=8 l=2")
    path = tmp_path / "opamp.spice"
    path.write_text(broken)
    result = bench("sky130", "op", path, tmp_path / "bench")
    assert result.returncode == 1
    assert "op bench: the tail carries" in result.stderr
    assert "idd_ua" not in result.stdout


def test_tail_probe_goes_in_series_with_each_finger_of_m5():
    text = (".subckt opamp inp inn out vdd vss\nX1 tail nbias vss vss nfet w=1 l=1\n"
            "X2 tail__2 nbias__1 vss vss nfet w=1 l=1\nX3 mirror inn tail vss nfet w=1 l=1\n.ends opamp\n")
    probed, probes = opamp_bench.probe_tail(text)
    assert probes == ["vtail_probe1", "vtail_probe2"]
    lines = probed.splitlines()
    assert "X1 tail_probe1 nbias vss vss nfet w=1 l=1" in lines and "vtail_probe1 tail tail_probe1 0" in lines
    assert "vtail_probe2 tail__2 tail_probe2 0" in lines
    assert "X3 mirror inn tail vss nfet w=1 l=1" in lines
    assert 'set tail_current = "i(v.xdut.vtail_probe1) + i(v.xdut.vtail_probe2)"' in opamp_bench.probe_lines(probes, 4)
    assert 'set tail_current = "0"' in opamp_bench.probe_lines([], 4)


def test_op_bench_fails_on_a_netlist_without_the_op_amp(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(netlist.bias(base("sky130").bias))
    result = bench("sky130", "op", path, tmp_path / "bench")
    assert result.returncode == 1
    assert "no subcircuit opamp" in result.stderr
    assert result.stdout == ""


# the low-threshold pair on SKY130 (S4)

def test_lvt_pair_goes_into_the_schematic_and_is_not_drawn():
    amplifier = base("sky130")
    lvt = Opamp(amplifier.kit, amplifier.sizes, amplifier.estimates, pair_device="nmos_lvt")
    text = netlist.opamp(lvt)
    pair = instances(text, "opamp", "Xpair_")
    assert pair and all(line[5] == "sky130_fd_pr__nfet_01v8_lvt" for line in pair)
    others = [line for line in instances(text, "opamp", "X") if not line[0].startswith("Xpair_")]
    assert all("sky130_fd_pr__nfet_01v8_lvt" not in line for line in others)
    import klayout.db as db
    with pytest.raises(KitError, match="offered to schematics only"):
        amplifier.kit.mos(db.Layout(), "nmos_lvt", 8000, 1000)
    with pytest.raises(ValueError, match="not offered on ihp-sg13g2"):
        Opamp(Kit("ihp-sg13g2"), amplifier.sizes, amplifier.estimates, pair_device="nmos_lvt")


@pytest.mark.parametrize("kit", KITS)
def test_base_point_estimates_are_those_of_their_script(kit, tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "opamp-estimates"), BASE[kit],
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    printed = spice.figures(result.stdout)
    committed = read_sizes(BASE[kit])["estimates"]
    for name in ESTIMATES:
        assert abs(printed[name] / committed[name] - 1) < 0.005, name


def test_estimates_script_fails_on_a_bad_sizes_file(tmp_path):
    (tmp_path / "sizes.toml").write_text(GOOD.replace("[sizes]", "[size]"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "opamp-estimates"), str(tmp_path / "sizes.toml")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "no [sizes] table" in result.stderr


def test_driver_fills_the_replica_sizes_or_fails():
    text = opamp_bench.kit_lines("ihp-sg13g2", BASE["ihp-sg13g2"])
    sink = base("ihp-sg13g2").part("sink").parameters
    assert f"XR7 r7d r7g 0 0 sg13_lv_nmos w={sink['w']:g}u l={sink['l']:g}u" in text.splitlines()
    assert "{" not in text
    with pytest.raises(opamp_bench.BenchError, match="need the sizes file for m7_l, m7_w, m7c_l, m7c_w"):
        opamp_bench.kit_lines("ihp-sg13g2", None)
    assert opamp_bench.kit_lines("sky130", None).startswith("* SKY130")
