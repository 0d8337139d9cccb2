#!/usr/bin/env python3
"""Slew bench at SKY130 slow-cold and the CI corners, with the input pair as written and as nfet_01v8_lvt."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from onepair import Kit, netlist, spice  # noqa: E402
from onepair.blocks.opamp import Opamp  # noqa: E402

BUILD = ROOT / "build" / "slew_cold_edge"
DRIVER = ROOT / "benches" / "opamp_bench.py"
SIZES = ROOT / "cells" / "opamp_base_sky130.toml"
DEVICE = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"

# name, process, supply, temperature and resistor corner
CORNERS = [
    ("slow_cold", "ss", 1.62, -40, "high"),
    ("tt", "tt", 1.8, 27, "typ"),
    ("slow", "ss", 1.62, 125, "high"),
    ("fast", "ff", 1.98, -40, "low"),
    ("fast_hot", "ff", 1.98, 125, "low"),
]

# Lines added to a copy of the slew deck after its own figures: the output and the tail current
# at the end of each flat, the tail current's average over each edge's window, and the tail's
# voltage and current when the falling edge crosses its 20 % level.
PROBES = """meas tran out_top_v find v(out) at=4.9u
meas tran out_bottom_v find v(out) at=8.9u
meas tran tail_flat_ua find i_tail at=4.9u
if t_rise80 gt 0
  meas tran tail_rise_ua avg i_tail from=$&t_rise20 to=$&t_rise80
end
if t_fall20 gt 0
  meas tran tail_fall_ua avg i_tail from=$&t_fall80 to=$&t_fall20
  meas tran tail_end_ua find i_tail at=$&t_fall20
  meas tran tail_end_v find v(xdut.tail) at=$&t_fall20
end
"""
COLUMNS = [("sr_rise_v_us", "Rise (V/us)"), ("sr_fall_v_us", "Fall (V/us)"), ("sr_v_us", "sr_v_us"),
           ("tail_flat_ua", "Tail on the upper flat (uA)"), ("tail_rise_ua", "Tail over the rise (uA)"),
           ("tail_fall_ua", "Tail over the fall (uA)"), ("tail_end_ua", "Tail at 20 % of the fall (uA)"),
           ("tail_end_v", "Tail node there (V)"), ("out_top_v", "Output on the upper flat (V)"),
           ("out_bottom_v", "Output on the lower flat (V)"), ("range_low_v", "Follows from (V)"),
           ("range_high_v", "Follows up to (V)")]


# the follower's DC transfer over the whole supply
RANGE_DECK = """Follower output against its input
.include header.spice
.include opamp.spice
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p
.control
set num_threads=1
dc vin 0 $&supply 0.005
wrdata range.txt v(out)
.endc
.end
"""
RANGE_ERROR_V = 0.01


def pair_swapped(text):
    """The netlist with every instance of the input pair, dummies included, on the lvt card."""
    lines = []
    count = 0
    for line in text.splitlines():
        if line.startswith("Xpair_"):
            words = line.split()
            if words[5] != DEVICE:
                raise SystemExit(f"pair instance {words[0]} is a {words[5]}, not a {DEVICE}")
            words[5] = LVT
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit("the netlist has no instance Xpair_*")
    return "\n".join(lines) + "\n", count


def tail_probes(text):
    """The @ names of the drain current of M5's fingers."""
    fingers = [line.split()[0].lower() for line in text.splitlines() if line.startswith("Xtail_B")]
    if not fingers:
        raise SystemExit("the netlist has no instance Xtail_B*")
    return [f"@m.xdut.{finger}.m{DEVICE}[id]" for finger in fingers]


def deck(text):
    """The slew deck with the tail probes: a save line before the transient, the meas lines after it."""
    bench = (ROOT / "benches" / "slew.sp").read_text()
    names = tail_probes(text)
    save = "save all " + " ".join(names) + "\n"
    total = "let i_tail = 1e6 * (" + " + ".join(names) + ")\n"
    bench = bench.replace("tran 5n 9u\n", save + "tran 5n 9u\n" + total, 1)
    last = bench.rindex(".endc")
    return bench[:last] + PROBES + bench[last:]


def run(folder, netlist_text, corner):
    name, process, vdd, temp, res = corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opamp.spice").write_text(netlist_text)
    (folder / "header.spice").write_text(spice.header(Kit("sky130"), process, temp, vdd, res))
    environment = dict(spice.environment(Kit("sky130"), str(folder)), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "opamp.spice"), SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(DRIVER), "slew", "--kit", "sky130", "--sizes", str(SIZES)]
    bench = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=900)
    figures = spice.figures(bench.stdout)
    if bench.returncode != 0:
        log = folder / "ngspice.out"
        message = [line for line in log.read_text().splitlines() if line.startswith("slew bench:")] if log.exists() else []
        figures["failed"] = message[0] if message else bench.stderr.strip().splitlines()[0]

    figures["range_low_v"], figures["range_high_v"] = follower_range(folder, vdd, environment)

    # the probed copy, run in the same folder after the bench
    (folder / "probed.sp").write_text(deck(netlist_text))
    probed = subprocess.run(["ngspice", "-b", "probed.sp"], capture_output=True, text=True, env=environment,
                            cwd=folder, timeout=900)
    for line in probed.stdout.splitlines():
        match = re.match(r"^((?:tail|out)_\w+)\s*=\s*(\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    copy = spice.figures(probed.stdout)
    if copy.get("sr_v_us") != figures.get("sr_v_us"):
        raise SystemExit(f"{folder}: the probed copy reads sr_v_us {copy.get('sr_v_us')}, "
                         f"the bench {figures.get('sr_v_us')}")
    return figures


def follower_range(folder, vdd, environment):
    """Lowest and highest input from which the follower's output stays within 10 mV of its input
    all the way to VDD/2."""
    (folder / "range.sp").write_text(RANGE_DECK.replace("$&supply", f"{vdd:g}"))
    result = subprocess.run(["ngspice", "-b", "range.sp"], capture_output=True, text=True, env=environment,
                            cwd=folder, timeout=900)
    if result.returncode != 0:
        raise SystemExit(f"{folder}: the range sweep failed:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    points = [tuple(map(float, line.split()[:2])) for line in (folder / "range.txt").read_text().splitlines()
              if line.strip()]
    middle = min(range(len(points)), key=lambda index: abs(points[index][0] - vdd / 2))
    follows = [abs(output - level) < RANGE_ERROR_V for level, output in points]
    if not follows[middle]:
        raise SystemExit(f"{folder}: the follower is off its input at VDD/2")
    low = high = middle
    while low > 0 and follows[low - 1]:
        low -= 1
    while high < len(points) - 1 and follows[high + 1]:
        high += 1
    return points[low][0], points[high][0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--corners", default=",".join(corner[0] for corner in CORNERS),
                        help="corners to run, by name")
    arguments = parser.parse_args(argv)
    wanted = arguments.corners.split(",")
    unknown = [name for name in wanted if name not in {corner[0] for corner in CORNERS}]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}")

    base = netlist.opamp(Opamp.from_file(str(SIZES), "sky130"))
    swapped, count = pair_swapped(base)
    print(f"{count} pair instances on {LVT}")
    devices = {"nfet_01v8": base, "nfet_01v8_lvt": swapped}

    print("| Corner | Pair device | " + " | ".join(title for _, title in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for corner in CORNERS:
        if corner[0] not in wanted:
            continue
        for device, text in devices.items():
            figures = run(BUILD / corner[0] / device, text, corner)
            shown = ["-" if figures.get(key) is None else f"{figures[key]:.3g}" for key, _ in COLUMNS]
            print(f"| {corner[0]} | {device} | " + " | ".join(shown) + " |")
            if "failed" in figures:
                print(f"  {corner[0]} {device}: {figures['failed']}")


if __name__ == "__main__":
    main()
