import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.opamp import Opamp
from onepair.primitives import patterns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
CASES = os.path.join(ROOT, "tests", "cases", "opamp_loop")
SIZES = {"sky130": "cells/opamp_base_sky130.toml", "ihp-sg13g2": "cells/opamp_base_sg13g2.toml"}
FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "gbw_mhz")

specification = importlib.util.spec_from_file_location("opamp_bench", DRIVER)
opamp_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(opamp_bench)


def loop_bench(kit_name, text, folder):
    """The loop bench through its driver on a netlist at tt: status, figures, standard output and error."""
    folder.mkdir(parents=True)
    path = folder / "opamp.spice"
    path.write_text(text)
    command = [sys.executable, DRIVER, "loop", "--kit", kit_name, "--sizes", os.path.join(ROOT, SIZES[kit_name])]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            env=bench_environment(kit_name, str(path), str(folder)), timeout=300)
    return result.returncode, spice.figures(result.stdout), result.stdout, result.stderr


def bench_environment(kit_name, path, folder):
    kit = Kit(kit_name)
    models = os.path.join(folder, "typical.spice")
    with open(models, "w") as stream:
        stream.write(spice.header(kit))
    variables = spice.environment(kit, folder)
    variables.update(SIGNOFF_HEADER=models, SIGNOFF_NETLIST=path, SIGNOFF_DIR=folder)
    return variables


def base_point(kit_name):
    return Opamp.from_file(os.path.join(ROOT, SIZES[kit_name]), kit_name)


def failed(result, message):
    status, figures, stdout, stderr = result
    assert status == 1, stdout + stderr
    assert message in stderr, stderr
    assert not any(name in figures for name in FIGURES), stdout


# ideal op-amp of the case netlist, and its loop gain in closed form

IDEAL = {"a0": 1e4, "pole_hz": 1e3, "peak_hz": 100e6, "q": 0.5, "rout": 10e3, "cin": 0.5e-12, "offset": 0}


def ideal_case(**values):
    with open(os.path.join(CASES, "ideal.spice")) as stream:
        text = stream.read()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text, count=1)
        assert count == 1, name
    return text


def ideal_loop(frequency, a0, pole_hz, peak_hz, q, rout, cin, offset=0, load=2e-12):
    """T of the case: the first stage, the RLC low-pass, and Rout into the load and inn's capacitance."""
    s = 2j * math.pi * frequency
    resonance = 2 * math.pi * peak_hz
    return (a0 / (1 + s / (2 * math.pi * pole_hz)) / (1 + s / (q * resonance) + (s / resonance) ** 2)
            / (1 + s * rout * (load + cin)))


def crossing(gain, low=1.0, high=1e10):
    """Frequency where |gain| falls through 1, by bisection in log frequency."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_ideal_loop_reads_its_transfer_function(tmp_path):
    """With Rout 10 kOhm against 2.5 pF the break is far from ideal, and the double injection
    must still give the exact loop gain."""
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(**IDEAL), tmp_path / "ideal")
    assert status == 0, stdout + stderr
    ugf = crossing(lambda frequency: ideal_loop(frequency, **IDEAL))
    loop = ideal_loop(ugf, **IDEAL)
    # continuous phase of the three factors, each within (-180, 0]
    omega, resonance = 2 * math.pi * ugf, 2 * math.pi * IDEAL["peak_hz"]
    phase = -math.degrees(math.atan(ugf / IDEAL["pole_hz"])
                          + math.atan2(omega / (IDEAL["q"] * resonance), 1 - (omega / resonance) ** 2)
                          + math.atan(omega * IDEAL["rout"] * (2e-12 + IDEAL["cin"])))
    assert abs(cmath.exp(1j * math.radians(phase)) - loop / abs(loop)) < 1e-9
    print(figures, ugf / 1e6, 180 + phase)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 + phase, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(ideal_loop(10, **IDEAL))), abs=0.01)
    # |T| at 100 kHz times 0.1 MHz, 10.0 MHz here, while the output's RC pulls the UGF down to 6.8 MHz
    assert figures["gbw_mhz"] == pytest.approx(abs(ideal_loop(1e5, **IDEAL)) * 0.1, rel=1e-3)


def test_gbw_reads_100khz_between_sweep_points(tmp_path):
    """With its pole at 30 kHz the ideal loop bends at 100 kHz, so a point read at 10^4.99 or 10^5.01 Hz,
    or a gain read at 10 kHz or 1 MHz, would miss the closed-form value by far more than the 0.1 % allowed."""
    case = dict(IDEAL, pole_hz=30e3, a0=300)
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(pole_hz=30e3, a0=300), tmp_path / "bend")
    assert status == 0, stdout + stderr
    hand = abs(ideal_loop(1e5, **case)) * 0.1
    assert figures["gbw_mhz"] == pytest.approx(hand, rel=1e-3)
    assert abs(ideal_loop(10 ** 5.01, **case)) * 0.1 < hand * 0.99


# phase at 10 Hz, 5 deg at most: a pole at 143 Hz gives -4.0 deg there and one at 95 Hz -6.0 deg

def test_phase_just_inside_the_limit_at_10hz_passes(tmp_path):
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(pole_hz=143), tmp_path / "inside")
    assert status == 0, stdout + stderr
    assert set(FIGURES) <= set(figures)


def test_phase_just_past_the_limit_at_10hz_fails(tmp_path):
    failed(loop_bench("sky130", ideal_case(pole_hz=95), tmp_path / "past"), "loop-gain phase at 10 Hz is -6")


def test_positive_feedback_fails_the_phase_check(tmp_path):
    """A negative a0 makes the follower's loop positive feedback, whose DC point is still at its input."""
    failed(loop_bench("sky130", ideal_case(a0=-1e4), tmp_path / "positive"), "loop-gain phase at 10 Hz is")


# 0 dB crossings: a resonant peak at 19.95 MHz, 1 MHz past the first crossing, with q 18
# tops out at -0.9 dB and with q 22 at +0.8 dB

PEAK = {"a0": 1e3, "pole_hz": 1e3, "peak_hz": 19.95e6, "rout": 100}


def test_peak_just_under_0db_leaves_one_crossing(tmp_path):
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(q=18, **PEAK), tmp_path / "under")
    assert status == 0, stdout + stderr
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=0.05)


def test_peak_just_over_0db_fails(tmp_path):
    failed(loop_bench("sky130", ideal_case(q=22, **PEAK), tmp_path / "over"), "crosses 0 dB 3 times")


def test_loop_that_never_crosses_fails(tmp_path):
    """a0 1e4 with its pole at 1 MHz still has 20 dB of loop gain at 1 GHz."""
    case = ideal_case(pole_hz=1e6, peak_hz=100e9, rout=10)
    failed(loop_bench("sky130", case, tmp_path / "never"), "crosses 0 dB 0 times")


# operating point, 50 mV at most between the follower's output and its input

def test_output_49mv_from_the_input_passes(tmp_path):
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(offset=0.049), tmp_path / "inside")
    assert status == 0, stdout + stderr


@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_output_51mv_from_the_input_fails(tmp_path, offset):
    failed(loop_bench("sky130", ideal_case(offset=offset), tmp_path / "past"), "the follower's output is")


def test_swapped_inputs_latch_and_fail_the_operating_point(tmp_path):
    """On transistors the swapped pair latches the follower to a rail, so the DC check stops it first."""
    text = netlist.opamp(base_point("sky130"))
    lines = []
    for line in text.splitlines():
        if line.startswith("Xpair_"):
            words = line.split()
            words[2] = {"inn": "inp", "inp": "inn"}.get(words[2], words[2])
            line = " ".join(words)
        lines.append(line)
    failed(loop_bench("sky130", "\n".join(lines) + "\n", tmp_path / "swapped"), "the follower's output is")


# inputs that the driver must refuse

def test_netlist_without_the_opamp_subcircuit_fails(tmp_path):
    text = ideal_case().replace(".subckt opamp ", ".subckt amplifier ").replace(".ends opamp", ".ends amplifier")
    failed(loop_bench("sky130", text, tmp_path / "missing"), "the netlist has no subcircuit opamp")


def test_input_that_draws_no_current_prints_no_figure_and_fails(tmp_path):
    """With no capacitance on inn the current ratio of the injection divides by zero, ngspice
    stops evaluating and still exits 0, and the driver finds no figure."""
    status, figures, stdout, stderr = loop_bench("sky130", ideal_case(cin=0), tmp_path / "no_current")
    assert status == 1
    assert "ngspice printed no dc_gain_db, ugf_mhz, pm_deg" in stderr
    assert figures == {}
    with open(tmp_path / "no_current" / "ngspice.out") as stream:
        assert "argument out of range for divide" in stream.read()


@pytest.mark.parametrize("printed, message", [
    ("dc_gain_db = 80\nugf_mhz = 14\npm_deg = nan\n", "pm_deg reads 'nan', which is not a finite number"),
    ("dc_gain_db = 80\nugf_mhz = 14\npm_deg = \n", "ngspice printed no pm_deg"),
    ("dc_gain_db = 80\nugf_mhz = 14\n", "ngspice printed no pm_deg"),
    ("dc_gain_db = 80\nugf_mhz = 14\npm_deg = 71,0\n", "pm_deg reads '71,0', which is not a number"),
    ("dc_gain_db = 80\nugf_mhz = 14\npm_deg = 71\npm_deg = 72\n", "pm_deg is printed twice"),
])
def test_driver_refuses_a_garbled_loop_figure(printed, message):
    with pytest.raises(opamp_bench.BenchError, match=re.escape(message)):
        opamp_bench.figures(printed, opamp_bench.FIGURES["loop"])


# base point, and the same netlist without Cc (R6)

@pytest.fixture(scope="module")
def base_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    figures = {}
    for kit_name in SIZES:
        status, found, stdout, stderr = loop_bench(kit_name, netlist.opamp(base_point(kit_name)), folder / kit_name)
        assert status == 0, stdout + stderr
        figures[kit_name] = found
    return figures


@pytest.mark.parametrize("kit_name", sorted(SIZES))
def test_base_point_crosses_once_with_a_positive_margin(base_loop, kit_name):
    figures = base_loop[kit_name]
    print(kit_name, figures)
    assert figures["dc_gain_db"] > 60
    assert 10 < figures["ugf_mhz"] < 30
    assert 55 < figures["pm_deg"] < 90


@pytest.mark.parametrize("kit_name", sorted(SIZES))
def test_cc_removed_reads_a_negative_margin(tmp_path, base_loop, kit_name):
    """Without Cc the loop crosses near 60 MHz beyond -180 deg of continuous phase, where a
    wrapped phase would read a large positive margin (R6)."""
    amplifier = base_point(kit_name)
    amplifier.parts = [part for part in amplifier.parts if part.name != "cc"]
    text = netlist.opamp(amplifier)
    assert "Xcc_" not in text
    status, figures, stdout, stderr = loop_bench(kit_name, text, tmp_path / "no_cc")
    assert status == 0, stdout + stderr
    print(kit_name, figures)
    assert -180 < figures["pm_deg"] < 0
    assert figures["ugf_mhz"] > 2 * base_loop[kit_name]["ugf_mhz"]


# pole-zero model of the SKY130 base point at tt (R6)

MODELS = {"nmos": "msky130_fd_pr__nfet_01v8", "pmos": "msky130_fd_pr__pfet_01v8"}


def device_lines(amplifier):
    """ngspice lines that print gm, gds, cgg, cdd and capbd of M1 to M7, each summed over its fingers."""
    lines = []
    for device, part, letter in (("1", "pair", "A"), ("2", "pair", "B"), ("3", "load", "A"), ("4", "load", "B"),
                                 ("6", "driver", "A"), ("7", "sink", "A")):
        parameters = amplifier.part(part).parameters
        units = parameters["pattern"]
        if amplifier.part(part).kind == "mirror":
            units = patterns.resolve(parameters["ratio"], parameters["pattern"])
        count = units.count(letter)
        kind = amplifier.pair_device if part == "pair" else parameters["device"]
        for name in ("gm", "gds", "cgg", "cdd", "capbd"):
            lines.append(f"let {name}{device} = {count} * abs(@m.xdut.x{part}_{letter.lower()}1.{MODELS[kind]}[{name}])")
            lines.append(f'echo "{name}{device} = $&{name}{device}"')
    units = sum(amplifier.part("cc").parameters["groups"])
    lines.append(f"let cc = {units} * @c.xdut.xcc_a1.c1[capacitance]")
    lines.append('echo "cc = $&cc"')
    return lines


def operating_point(amplifier, folder):
    folder.mkdir()
    (folder / "models.spice").write_text(spice.header(amplifier.kit))
    (folder / "opamp.spice").write_text(netlist.opamp(amplifier))
    deck = ["Op-amp operating point for the pole-zero model of the loop", ".include models.spice", ".include opamp.spice",
            "Vdd vdd 0 {vdd}", "Vin inp 0 {vdd/2}", "Xdut inp out out vdd 0 opamp", "CL out 0 2p",
            ".control", "set num_threads=1", "op", *device_lines(amplifier), ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(amplifier.kit, str(folder)), timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = spice.figures(result.stdout)
    assert len(values) == 31, result.stdout[-2000:]
    return values


def pole_zero_model(values, rz):
    """Poles and zeros in rad/s, and the UGF in MHz and the phase margin in deg that they give."""
    v = values
    a0 = v["gm2"] / (v["gds2"] + v["gds4"]) * v["gm6"] / (v["gds6"] + v["gds7"])
    c1 = v["cgg6"] + v["cdd2"] + v["capbd2"] + v["cdd4"] + v["capbd4"]
    c2 = 2e-12 + v["cdd6"] + v["capbd6"] + v["cdd7"] + v["capbd7"] + v["cgg1"]
    cc, gm6 = v["cc"], v["gm6"]
    roots = {
        "p1": v["gm1"] / cc / a0,
        "p2": gm6 * cc / (c1 * c2 + cc * (c1 + c2)),
        "p_rz": 1 / (rz * c1),
        "p_mirror": v["gm3"] / (v["cgg3"] + v["cgg4"] + v["cdd1"] + v["capbd1"]),
        "z_rz": 1 / (cc * (1 / gm6 - rz)),
    }
    roots["z_mirror"] = 2 * roots["p_mirror"]

    def loop(frequency):
        s = 2j * math.pi * frequency
        poles = [1 + s / roots[name] for name in ("p1", "p2", "p_rz", "p_mirror")]
        return a0 * (1 + s / roots["z_mirror"]) * (1 - s / roots["z_rz"]) / math.prod(poles)

    def phase(frequency):
        omega = 2 * math.pi * frequency
        lag = sum(math.atan(omega / roots[name]) for name in ("p1", "p2", "p_rz", "p_mirror"))
        return math.degrees(math.atan(omega / roots["z_mirror"]) - math.atan(omega / roots["z_rz"]) - lag)

    ugf = crossing(loop)
    return {"a0_db": 20 * math.log10(a0), "c1_ff": 1e15 * c1, "c2_ff": 1e15 * c2, "cc_pf": 1e12 * cc,
            "ugf_mhz": ugf / 1e6, "pm_deg": 180 + phase(ugf),
            **{f"{name}_mhz": value / (2 * math.pi * 1e6) for name, value in roots.items()}}


def test_pole_zero_model_of_the_sky130_base_point(tmp_path, base_loop):
    amplifier = base_point("sky130")
    model = pole_zero_model(operating_point(amplifier, tmp_path / "op"), amplifier.rz_ohm)
    bench = base_loop["sky130"]
    print("rz_ohm", round(amplifier.rz_ohm, 1), {name: round(value, 4) for name, value in model.items()}, bench)
    assert model["z_rz_mhz"] < 0
    assert bench["ugf_mhz"] == pytest.approx(model["ugf_mhz"], rel=0.1)
    assert bench["pm_deg"] == pytest.approx(model["pm_deg"], abs=5)
    assert bench["dc_gain_db"] == pytest.approx(model["a0_db"], abs=1)
