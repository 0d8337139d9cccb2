import importlib.util
import os
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.bias import Bias

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "bias_bench.py")

specification = importlib.util.spec_from_file_location("bias_bench", DRIVER)
bias_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bias_bench)

CELL = """.subckt bias vdd vss out
X1 n1 n1 vss vss nfet w=4 l=2
X2 p n1 nr vss nfet w=4 l=2
X3 nr vss vss res l=10
X4 p su vss vss nfet w=1 l=2
X5 su sn vss vss nfet w=2 l=1
.ends bias
"""


# start-up probe

def test_probe_goes_in_series_with_the_start_up_drain():
    text, found = bias_bench.probe_startup(CELL)
    assert found
    lines = text.splitlines()
    assert "X4 startup_drain su vss vss nfet w=1 l=2" in lines
    assert lines[lines.index("X4 startup_drain su vss vss nfet w=1 l=2") + 1] == "vstartup p startup_drain 0"


def test_probe_finds_an_extracted_piece_of_su():
    extracted = CELL.replace("X4 p su vss", "X4 p__label1xt0 su__label5xt2 vss__label0xt1")
    text, found = bias_bench.probe_startup(extracted)
    assert found
    assert "vstartup p__label1xt0 startup_drain 0" in text.splitlines()


def test_no_start_up_device_leaves_the_netlist_as_it_is():
    text, found = bias_bench.probe_startup(CELL.replace("X4 p su vss vss nfet w=1 l=2\n", ""))
    assert not found
    assert "vstartup" not in text


def test_two_start_up_devices_fail():
    with pytest.raises(bias_bench.BenchError, match="2 devices have their gate on su"):
        bias_bench.probe_startup(CELL.replace("X5 ", "X6 p su vss vss nfet w=1 l=2\nX5 "))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit bias"),
    (CELL.replace(".subckt bias", ".subckt other"), "no subcircuit bias"),
    (CELL.replace("n1", "m1"), "no net n1"),
    (CELL.replace("nr", "rr"), "no net nr"),
])
def test_missing_cell_or_inner_net_fails(text, message):
    with pytest.raises(bias_bench.BenchError, match=message):
        bias_bench.probe_startup(text)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, DRIVER, "ref", "--kit", "sky130", "--design-ua", "4"], capture_output=True,
                            text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* nothing\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, DRIVER, "startup", "--kit", "sky130", "--design-ua", "4"],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 1
    assert "is not a file" in result.stderr


# start-up bench on the SKY130 schematic at tt

def startup_run(folder, parts=None):
    """Figures of the startup bench on the schematic, with the parts named left out."""
    kit = Kit("sky130")
    reference = Bias(kit, 4)
    reference.parts = [part for part in reference.parts if part.name not in (parts or ())]
    folder.mkdir()
    (folder / "schematic.spice").write_text(netlist.bias(reference))
    command = [sys.executable, DRIVER, "startup", "--kit", kit.name, "--design-ua", "4"]
    result = spice.command_bench(kit, command, str(folder / "schematic.spice"), str(folder))
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout), result.stdout


@pytest.fixture(scope="module")
def working(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup") / "working"
    return folder, startup_run(folder)[0]


def test_working_reference_starts_and_lets_go(working):
    _, figures = working
    assert figures["started"] == 1
    assert 0 <= figures["i_off_pct"] < 1
    assert 0 <= figures["t90_us"] < 10


def test_start_up_tied_on_fails_startup_off(tmp_path):
    """Without the sense mirror nothing pulls the start-up gate down, so the device stays on (R8)."""
    figures, _ = startup_run(tmp_path / "tied_on", ["sense_mirror"])
    print(figures)
    assert figures["i_off_pct"] > 1


def test_reference_that_never_starts_prints_started_0(tmp_path):
    figures, output = startup_run(tmp_path / "bare", ["startup"])
    print(figures)
    assert figures["started"] == 0
    assert "i_off_pct" not in figures
    assert "no device has its gate on su" in output


def test_t90_against_a_reading_of_the_held_waveform(working):
    """The held run's output current, written out and read here, gives the bench's t90 (R24)."""
    folder, figures = working
    deck = (folder / "startup.sp").read_text()
    last = deck.rindex(".endc")
    deck = deck[:last] + "wrdata held.txt i(v.xheld.vout)\n" + deck[last:]
    (folder / "waveform.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "waveform.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(Kit("sky130"), str(folder)), timeout=900)
    assert result.returncode == 0
    points = [tuple(map(float, line.split()[:2])) for line in (folder / "held.txt").read_text().splitlines() if line.strip()]
    assert len(points) > 100
    threshold = 0.9 * figures["i_final_ua"] * 1e-6
    below = [time for time, current in points if 1e-6 <= time <= 101e-6 and current < threshold]
    reading_us = (max(below) - 1e-6) * 1e6 if below else 0
    print(f"t90 of the held run: bench {figures['t90_held_us']:.4f} us, reading {reading_us:.4f} us")
    assert reading_us > 0.01
    assert figures["t90_held_us"] == pytest.approx(reading_us, rel=0.01, abs=0.001)


def test_transient_that_stops_short_prints_no_figure(working, tmp_path):
    """A run whose transient ends before the slow ramp's window quits with status 1."""
    folder, _ = working
    deck = (folder / "startup.sp").read_text().replace("tran 100n 10.1m 0 1u", "tran 100n 5m 0 1u")
    assert "tran 100n 5m 0 1u" in deck
    (folder / "short.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "short.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(Kit("sky130"), str(folder)), timeout=900)
    assert result.returncode == 1
    assert "the transient stopped at" in result.stdout
    assert not any(line.startswith(("started =", "t90_us =")) for line in result.stdout.splitlines())


# ref bench: the start-up device's current at the operating point

def test_ref_bench_start_up_current_against_the_device_current(tmp_path):
    """The ref bench's i_off_pct, through its 0 V probe, against the device's own drain current in a second
    deck without the probe. The sense mirror is left out, so the start-up device stays on and carries a
    current well above the simulator's tolerances."""
    kit = Kit("sky130")
    reference = Bias(kit, 4)
    reference.parts = [part for part in reference.parts if part.name != "sense_mirror"]
    schematic = netlist.bias(reference)
    (tmp_path / "schematic.spice").write_text(schematic)
    command = [sys.executable, DRIVER, "ref", "--kit", kit.name, "--design-ua", "4"]
    result = spice.command_bench(kit, command, str(tmp_path / "schematic.spice"), str(tmp_path))
    assert result.returncode == 0, result.stderr
    bench = spice.figures(result.stdout)

    (tmp_path / "bench_cells.spice").write_text(schematic)
    (tmp_path / "bench_design.spice").write_text("vdesign design_ua 0 4\n")
    deck = (tmp_path / "ref.sp").read_text()
    last = deck.rindex(".endc")
    device = "@m.xrun.xdut.xstartup_m1.msky130_fd_pr__nfet_01v8[id]"
    deck = deck[:last] + f"let id_pct = 100 * {device} / (1e-6 * iref_ua)\necho \"id_pct = $&id_pct\"\n" + deck[last:]
    (tmp_path / "device.sp").write_text(deck)
    second = subprocess.run(["ngspice", "-b", "device.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=spice.environment(kit, str(tmp_path)), timeout=900)
    assert second.returncode == 0, second.stdout[-2000:]
    device_figures = spice.figures(second.stdout)
    print(f"i_off_pct {bench['i_off_pct']:.4f} %, device current {device_figures['id_pct']:.4f} %")
    assert "i_off_pct" not in device_figures
    assert bench["i_off_pct"] > 1
    assert bench["i_off_pct"] == pytest.approx(device_figures["id_pct"], rel=0.01)


def test_ref_bench_without_a_start_up_device_prints_no_i_off_pct(tmp_path):
    kit = Kit("sky130")
    reference = Bias(kit, 4)
    reference.parts = [part for part in reference.parts if part.name != "startup"]
    (tmp_path / "schematic.spice").write_text(netlist.bias(reference))
    command = [sys.executable, DRIVER, "ref", "--kit", kit.name, "--design-ua", "4"]
    result = spice.command_bench(kit, command, str(tmp_path / "schematic.spice"), str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "i_off_pct" not in spice.figures(result.stdout)
    assert "ref bench: no device has its gate on su" in result.stdout

