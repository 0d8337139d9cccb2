import concurrent.futures
import os
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.bias import Bias
from onepair.sizing import corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "bias_bench.py")

KITS = ("sky130", "ihp-sg13g2")
CURRENTS_UA = (2, 4, 10, 20)
TOLERANCE = 0.10

# The factor table was measured at 4 uA. The SKY130 core's diode (one finger, W 4 um, L 2 um)
# reads a gm/ID of 14.5 /V at 4 uA and 6.9 /V at 20 uA in the tt device table, so at 20 uA the
# core is near strong inversion and its current no longer follows the 4 uA factor over
# temperature. Both misses are at the ends of the temperature range.
MISSES = {
    ("sky130", "fast_hot", 20): "the ref bench gives 36.54 uA against 30.36 uA from the 4 uA factor of 1.5182 (+20.3 %)",
    ("sky130", "slow_cold", 20): "the ref bench gives 12.26 uA against 13.89 uA from the 4 uA factor of 0.6943 (-11.7 %)",
}


class RunError(Exception):
    pass


def ref_bench(kit, corner, schematic, design_ua, folder):
    """iref_ua of the ref bench (benches/bias_bench.py) on a schematic at one corner, staged as signoff stages it."""
    os.makedirs(folder)
    with open(os.path.join(folder, "schematic.spice"), "w") as stream:
        stream.write(schematic)
    with open(os.path.join(folder, "header.spice"), "w") as stream:
        stream.write(spice.header(kit, corner["process"], corner["temp"], corner["vdd"], corner["res"]))
    environment = spice.environment(kit, folder)
    environment.update(SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                       SIGNOFF_NETLIST=os.path.join(folder, "schematic.spice"), SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, DRIVER, "ref", "--kit", kit.name, "--design-ua", f"{design_ua:g}"],
                            capture_output=True, text=True, env=environment)
    figures = spice.figures(result.stdout)
    if result.returncode != 0 or "iref_ua" not in figures:
        raise RunError(f"ref bench at {corner['name']} exited with status {result.returncode}: {result.stderr[-1500:]}")
    return figures["iref_ua"]


def within(sizing_ua, bench_ua, tolerance=TOLERANCE):
    return abs(bench_ua / sizing_ua - 1) <= tolerance


@pytest.fixture(scope="module")
def bench_currents(tmp_path_factory):
    """The ref bench's current for every kit, corner and design current, two runs at a time."""
    base = tmp_path_factory.mktemp("reference")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for kit_name in KITS:
            kit = Kit(kit_name)
            for i_ua in CURRENTS_UA:
                schematic = netlist.bias(Bias(kit, i_ua))
                for corner in corners.read(kit_name):
                    folder = os.path.join(base, f"{kit.short_name}_{corner['name']}_{i_ua}ua")
                    jobs[(kit_name, corner["name"], i_ua)] = pool.submit(ref_bench, kit, corner, schematic, i_ua, folder)
        found = {key: job.result() for key, job in jobs.items()}

    print("\nkit         corner      Ibias uA  factor  sizing uA  bench uA  deviation")
    for kit_name in KITS:
        for corner in corners.read(kit_name):
            for i_ua in CURRENTS_UA:
                bench = found[(kit_name, corner["name"], i_ua)]
                sizing = i_ua * corner["factor"]
                print(f"{kit_name:11s} {corner['name']:10s} {i_ua:9g} {corner['factor']:7.4f} {sizing:10.4f} {bench:9.4f} "
                      f"{100 * (bench / sizing - 1):+9.2f} %")
    return found


def cases():
    found = []
    for kit_name in KITS:
        for corner in corners.read(kit_name):
            for i_ua in CURRENTS_UA:
                key = (kit_name, corner["name"], i_ua)
                marks = [pytest.mark.xfail(strict=True, reason=MISSES[key])] if key in MISSES else []
                found.append(pytest.param(kit_name, corner, i_ua, marks=marks, id=f"{kit_name}-{corner['name']}-{i_ua}ua"))
    return found


@pytest.mark.parametrize("kit_name, corner, i_ua", cases())
def test_sizing_reference_current_against_the_ref_bench(bench_currents, kit_name, corner, i_ua):
    bench = bench_currents[(kit_name, corner["name"], i_ua)]
    sizing = i_ua * corner["factor"]
    assert within(sizing, bench), f"sizing {sizing:.4f} uA, ref bench {bench:.4f} uA ({100 * (bench / sizing - 1):+.2f} %)"


@pytest.mark.parametrize("bench, inside", [(11.01, False), (10.99, True), (8.99, False), (9.01, True), (10.0, True)])
def test_within_just_either_side(bench, inside):
    assert within(10.0, bench) is inside


def test_every_miss_names_a_case():
    keys = {(kit_name, corner["name"], i_ua) for kit_name in KITS for corner in corners.read(kit_name) for i_ua in CURRENTS_UA}
    assert set(MISSES) <= keys


def test_bench_on_a_schematic_without_the_reference_fails(tmp_path):
    kit = Kit("sky130")
    corner = corners.read("sky130")[0]
    with pytest.raises(RunError, match="exited with status 1:.*no subcircuit bias"):
        ref_bench(kit, corner, "* no cells\n", 4, str(tmp_path / "empty"))
