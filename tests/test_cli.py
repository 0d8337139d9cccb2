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


def test_missing_output_folder(tmp_path):
    result = run(README + ["-o", str(tmp_path / "nofolder" / "mirror.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert os.listdir(tmp_path) == []


def test_output_folder_that_is_a_file(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    result = run(README + ["-o", str(blocker / "mirror.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert os.listdir(tmp_path) == ["blocker"]


def test_unwritable_output_folder_leaves_no_file(tmp_path):
    # Root ignores permission bits, so a read-only folder is not enough there; /proc takes no new files.
    folder = tmp_path / "readonly"
    folder.mkdir()
    folder.chmod(0o500)
    target = "/proc" if os.geteuid() == 0 else str(folder)
    result = run(README + ["-o", os.path.join(target, "mirror.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert not os.path.exists(os.path.join(target, "mirror.gds"))
    assert not [name for name in os.listdir(target) if name.startswith(".onepair-")]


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


def test_caparray_missing_output_folder(tmp_path):
    result = run(CAPARRAY + ["-o", str(tmp_path / "nofolder" / "caparray.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert os.listdir(tmp_path) == []
