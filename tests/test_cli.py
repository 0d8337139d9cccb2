import os
import subprocess
import sys

import pytest

README = ["mirror", "--kit", "sky130", "--ratio", "1:4", "--w", "2", "--l", "1", "--pattern", "ABBA", "--dummies", "1"]


def run(arguments, cwd):
    return subprocess.run([sys.executable, "-m", "onepair", *arguments], cwd=cwd, capture_output=True, text=True)


def changed(command, option, value):
    arguments = list(command)
    arguments[arguments.index(option) + 1] = value
    return arguments


def test_readme_command_writes_gds_and_schematic(tmp_path):
    result = run(README + ["-o", str(tmp_path / "mirror.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path)) == ["mirror.gds", "mirror.spice"]
    text = (tmp_path / "mirror.spice").read_text()
    assert ".subckt mirror in out s b" in text


@pytest.mark.parametrize(
    "arguments, message",
    [
        (changed(README, "--kit", "nokit"), "unknown kit 'nokit'"),
        (changed(README, "--ratio", "1:"), "ratio"),
        (changed(README, "--ratio", "1:0"), "ratio"),
        (changed(README, "--ratio", "1:x"), "ratio"),
        (changed(README, "--ratio", "-1:4"), "ratio"),
        (changed(README, "--w", "0.415"), "difftap.2"),
        (changed(README, "--l", "0.145"), "poly.1a"),
        (changed(README, "--pattern", "BBAB"), "disagree"),
        (changed(README, "--pattern", "ABBB/BBBA"), "disagree"),
        (changed(README, "--dummies", "-1"), "dummies"),
        (changed(README, "--w", "two"), "--w"),
    ],
)
def test_bad_input_exits_2_with_one_line_and_no_file(tmp_path, arguments, message):
    result = run(arguments + ["-o", str(tmp_path / "mirror.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


def test_missing_output_folders_are_made(tmp_path):
    result = run(README + ["-o", "build/deeper/mirror.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "build" / "deeper")) == ["mirror.gds", "mirror.spice"]
    assert "build/deeper/mirror.gds" in result.stdout


def test_refusal_makes_no_output_folder(tmp_path):
    result = run(changed(README, "--w", "1e9") + ["-o", "build/deeper/mirror.gds"], tmp_path)
    assert result.returncode == 2
    assert os.listdir(tmp_path) == []


def test_schematic_takes_the_usual_file_mode(tmp_path):
    mask = os.umask(0)
    os.umask(mask)
    result = run(README + ["-o", "mirror.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mirror.spice").stat().st_mode & 0o777 == 0o666 & ~mask


def test_output_folder_that_is_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run(README + ["-o", str(blocker / "mirror.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert os.listdir(tmp_path) == ["blocker"]


OPAMP = ["opamp", "--kit", "sky130", "--sizes",
         os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "opamp_base_sky130.toml")]


@pytest.mark.parametrize("command, name", [(README, "mirror.gds"), (OPAMP, "opamp.spice")])
def test_unwritable_output_folder_leaves_no_file(tmp_path, command, name):
    # Root ignores permission bits, so a read-only folder is not enough there; /proc takes no new files.
    folder = tmp_path / "readonly"
    folder.mkdir()
    folder.chmod(0o500)
    target = "/proc" if os.geteuid() == 0 else str(folder)
    result = run(command + ["-o", os.path.join(target, name)], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("onepair: error: output ") and target in result.stderr
    assert "cannot be written" in result.stderr and "Errno" not in result.stderr
    assert not os.path.exists(os.path.join(target, name))
    assert not [entry for entry in os.listdir(target) if entry.startswith(".onepair-")]


MOS = ["mos", "--kit", "sky130", "--device", "nmos", "--w", "2", "--l", "0.5", "--fingers", "4"]


def test_mos_command_writes_gds_and_schematic(tmp_path):
    result = run(MOS + ["-o", str(tmp_path / "device.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "device.spice").read_text()
    assert ".subckt device d g s b" in text
    assert text.count("sky130_fd_pr__nfet_01v8 w=2 l=0.5") == 4


@pytest.mark.parametrize("fingers, message", [("0", "fingers"), ("-2", "fingers"), ("x", "--fingers")])
def test_mos_bad_finger_count(tmp_path, fingers, message):
    arguments = list(MOS)
    arguments[arguments.index("--fingers") + 1] = fingers
    result = run(arguments + ["-o", str(tmp_path / "device.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


PAIR = ["pair", "--kit", "sky130", "--w", "8", "--l", "1", "--fingers", "4", "--quad", "--ring", "ptap"]


def test_pair_command_writes_gds_and_schematic(tmp_path):
    result = run(PAIR + ["-o", str(tmp_path / "pair.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path)) == ["pair.gds", "pair.spice"]
    assert ".subckt pair d1 d2 g1 g2 s b" in (tmp_path / "pair.spice").read_text()


def pair_with(option, value):
    arguments = list(PAIR)
    arguments[arguments.index(option) + 1] = value
    return arguments


@pytest.mark.parametrize(
    "arguments, message",
    [
        (pair_with("--fingers", "3"), "even finger count"),
        ([item for item in pair_with("--fingers", "3") if item != "--quad"], "even finger count"),
        (pair_with("--ring", "ntap"), "not ntap"),
        (pair_with("--kit", "nokit"), "unknown kit 'nokit'"),
    ],
)
def test_pair_bad_input_exits_2_with_one_line_and_no_file(tmp_path, arguments, message):
    result = run(arguments + ["-o", str(tmp_path / "pair.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("kit, least", [("sky130", "0.435"), ("ihp-sg13g2", "0.305")])
def test_quad_under_its_least_l_exits_2_and_builds_at_it(tmp_path, kit, least):
    under = f"{float(least) - 0.005:g}"
    result = run(changed(pair_with("--kit", kit), "--l", under) + ["-o", "build/pair.gds"], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert f"a quad of nmos W 8 um needs L of at least {least} um on {kit}, not {under} um" in result.stderr
    assert os.listdir(tmp_path) == []
    result = run(changed(pair_with("--kit", kit), "--l", least) + ["-o", "build/pair.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "build")) == ["pair.gds", "pair.spice"]


CAPARRAY = ["caparray", "--kit", "sky130", "--unit", "100", "--groups", "4:4", "--dummies", "1"]
RESISTOR = ["resistor", "--kit", "sky130", "--w", "0.69", "--l", "10"]


def test_caparray_command_writes_gds_and_schematic(tmp_path):
    result = run(CAPARRAY + ["-o", str(tmp_path / "caparray.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path)) == ["caparray.gds", "caparray.spice"]
    text = (tmp_path / "caparray.spice").read_text()
    assert ".subckt caparray a b bot" in text
    assert text.count(" bot bot sky130_fd_pr__cap_mim_m3_1 ") == 16


def test_resistor_command_writes_gds_and_schematic(tmp_path):
    result = run(RESISTOR + ["-o", str(tmp_path / "load.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path)) == ["load.gds", "load.spice"]
    assert "XR1 p n b sky130_fd_pr__res_high_po_0p69 l=10" in (tmp_path / "load.spice").read_text()


@pytest.mark.parametrize(
    "arguments, message",
    [
        (changed(CAPARRAY, "--groups", "1:1"), "even counts"),
        (changed(CAPARRAY, "--unit", "0.1"), "smallest MIM"),
        (changed(CAPARRAY, "--unit", "nan"), "above zero"),
        (changed(CAPARRAY, "--kit", "nokit"), "unknown kit 'nokit'"),
        (changed(CAPARRAY, "--dummies", "-1"), "dummies"),
        (CAPARRAY[:3] + CAPARRAY[5:], "--unit"),
        (changed(RESISTOR, "--w", "1.0"), "fixed widths"),
        (changed(RESISTOR, "--l", "0.1"), "minimum"),
        (changed(RESISTOR, "--kit", "nokit"), "unknown kit 'nokit'"),
    ],
)
def test_passive_bad_input_exits_2_with_one_line_and_no_file(tmp_path, arguments, message):
    result = run(arguments + ["-o", str(tmp_path / "passive.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("onepair: error: ")
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


def test_caparray_missing_output_folder_is_made(tmp_path):
    result = run(CAPARRAY + ["-o", str(tmp_path / "nofolder" / "caparray.gds")], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "nofolder")) == ["caparray.gds", "caparray.spice"]


# the statement of work's lines, without -o

@pytest.mark.parametrize(
    "arguments, written",
    [
        (PAIR, "build/pair_sky130"),
        (changed(PAIR, "--kit", "ihp-sg13g2"), "build/pair_sg13g2"),
        (README, "build/mirror_sky130"),
        (["mos", "--kit", "ihp-sg13g2", "--w", "2", "--l", "1"], "build/mos_sg13g2"),
        (["resistor", "--kit", "sky130", "--w", "0.69", "--l", "10"], "build/resistor_sky130"),
        (["caparray", "--kit", "ihp-sg13g2", "--unit", "100", "--groups", "4:4"], "build/caparray_sg13g2"),
    ],
)
def test_without_output_writes_into_build(tmp_path, arguments, written):
    result = run(arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "build")) == sorted(os.path.basename(written) + suffix for suffix in (".gds", ".spice"))
    assert f"{written}.gds" in result.stdout and f"{written}.spice" in result.stdout
    cell = os.path.basename(written)
    assert f".subckt {cell} " in (tmp_path / f"{written}.spice").read_text()


# sizes that the model cards cover: W of one finger and L, in um

CARDS = {
    ("sky130", "nmos"): ("sky130_fd_pr__nfet_01v8", (0.42, 100), (0.15, 20.2)),
    ("sky130", "pmos"): ("sky130_fd_pr__pfet_01v8", (0.42, 100), (0.15, 20.2)),
    ("ihp-sg13g2", "nmos"): ("sg13_lv_nmos", (0.15, 10), (0.13, 10)),
    ("ihp-sg13g2", "pmos"): ("sg13_lv_pmos", (0.15, 10), (0.13, 10)),
}


def mos_line(kit, device, w, l):
    return ["mos", "--kit", kit, "--device", device, "--w", str(w), "--l", str(l)]


def refused(result, tmp_path, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("onepair: error: ")
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


def past_edges():
    for (kit, device), (model, (w_low, w_high), (l_low, l_high)) in CARDS.items():
        inside_w, inside_l = 2 * w_low, 2 * l_low
        for label, value, line in (
            ("W", round(w_low - 0.005, 3), mos_line(kit, device, round(w_low - 0.005, 3), inside_l)),
            ("W", round(w_high + 0.005, 3), mos_line(kit, device, round(w_high + 0.005, 3), inside_l)),
            ("L", round(l_low - 0.005, 3), mos_line(kit, device, inside_w, round(l_low - 0.005, 3))),
            ("L", round(l_high + 0.005, 3), mos_line(kit, device, inside_w, round(l_high + 0.005, 3))),
        ):
            low, high = (w_low, w_high) if label == "W" else (l_low, l_high)
            yield pytest.param(line, f"card covers {label} {low:g} to {high:g} um", id=f"{kit}-{device}-{label}{value}")


@pytest.mark.parametrize("arguments, message", list(past_edges()))
def test_size_just_past_the_card_is_refused(tmp_path, arguments, message):
    refused(run(arguments, tmp_path), tmp_path, message)


@pytest.mark.parametrize("kit, device", sorted(CARDS))
@pytest.mark.parametrize("corner", ["smallest", "largest"])
def test_size_at_the_card_edge_is_drawn(tmp_path, kit, device, corner):
    _, w_range, l_range = CARDS[(kit, device)]
    index = 0 if corner == "smallest" else 1
    result = run(mos_line(kit, device, w_range[index], l_range[index]) + ["-o", "edge.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path)) == ["edge.gds", "edge.spice"]


CELL_LINES = {
    "mirror": ["mirror", "--ratio", "1:4", "--w", "2", "--l", "1"],
    "pair": ["pair", "--w", "2", "--l", "1", "--fingers", "2"],
    "mos": ["mos", "--w", "2", "--l", "1"],
}


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("command", sorted(CELL_LINES))
@pytest.mark.parametrize("option, value", [("--w", "inf"), ("--w", "nan"), ("--w", "1e9"), ("--l", "1e9"), ("--l", "-1"),
                                           ("--l", "0"), ("--w", "-inf")])
def test_every_cell_command_refuses_a_size_off_the_card(tmp_path, kit, command, option, value):
    model, w_range, l_range = CARDS[(kit, "nmos")]
    low, high = w_range if option == "--w" else l_range
    arguments = changed(CELL_LINES[command], option, value) + ["--kit", kit]
    refused(run(arguments, tmp_path), tmp_path, f"{model} card covers {option[2:].upper()} {low:g} to {high:g} um")


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("command", sorted(CELL_LINES))
def test_every_cell_command_refuses_a_garbled_size(tmp_path, kit, command):
    refused(run(changed(CELL_LINES[command], "--l", "1.2.3") + ["--kit", kit], tmp_path), tmp_path, "--l")


@pytest.mark.parametrize(
    "arguments, message",
    [
        (changed(RESISTOR, "--l", "inf"), "not a finite size"),
        (changed(RESISTOR, "--l", "nan"), "not a finite size"),
        (changed(RESISTOR, "--l", "1e9"), "32-bit coordinates"),
        (changed(RESISTOR, "--l", "-1"), "minimum"),
        (changed(RESISTOR, "--l", "1.2.3"), "--l"),
        (changed(changed(RESISTOR, "--kit", "ihp-sg13g2"), "--w", "1e9"), "32-bit coordinates"),
        (changed(changed(RESISTOR, "--kit", "ihp-sg13g2"), "--w", "nan"), "not a finite size"),
        (changed(changed(RESISTOR, "--kit", "ihp-sg13g2"), "--l", "0"), "minimum"),
        (changed(CAPARRAY, "--unit", "1.2.3"), "--unit"),
        (changed(changed(CAPARRAY, "--kit", "ihp-sg13g2"), "--unit", "1e9"), "largest MIM (75 um square, MIM.g)"),
    ],
)
def test_passive_size_off_the_layout_is_refused(tmp_path, arguments, message):
    refused(run(arguments + ["-o", "passive.gds"], tmp_path), tmp_path, message)


def test_size_in_a_hole_of_the_card_is_refused(tmp_path):
    arguments = mos_line("sky130", "pmos", 0.545, 10) + ["-o", "hole.gds"]
    refused(run(arguments, tmp_path), tmp_path, "falls in a hole of the sky130_fd_pr__pfet_01v8 card")
