#!/usr/bin/env python3
"""Runs an op-amp deck (loop, op, offset, psrr, slew, cmrr, swing) on the netlist and corner that signoff hands over.

usage: opamp_bench.py BENCH --kit sky130|ihp-sg13g2 --sizes FILE

The deck benches/BENCH.sp is plain ngspice and includes bench_header.spice, bench_cells.spice
and bench_kit.spice from its run folder. This script stages those files there, from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the kit's file benches/opamp_kit_KIT.sp, runs ngspice and
passes on the figures. A 0 V source goes in series with each finger of M5, so that every deck can
check the tail current at its operating point, and one in series with each finger of M7, whose
current the op bench prints. A run fails when the netlist has no subcircuit opamp with the pins
inp inn out vdd vss, when the op bench finds no finger of M7, when ngspice fails, and when a
figure of the bench is missing or is not a finite number.
"""

import argparse
import math
import os
import re
import shutil
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)

from onepair import spice  # noqa: E402
KITS = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
PORTS = ["inp", "inn", "out", "vdd", "vss"]
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
PROBED = re.compile(r"^\w+_probe\d+$")

# the figures that each bench must print, by kit where they differ
FIGURES = {
    "loop": ["dc_gain_db", "ugf_mhz", "pm_deg", "gbw_mhz"],
    "op": ["idd_ua", "i5_ua", "i7_ua", "vmirror_v", "vstage1_v"],
    "offset": ["vos_mv"],
    "psrr": ["psrr_10k_db"],
    "slew": ["sr_v_us"],
    "cmrr": ["cmrr_db"],
    "swing": ["headroom_high_v", "headroom_low_v"],
}
KIT_FIGURES = {("op", "sg13g2"): ["m7_sat_margin_mv", "m7c_sat_margin_mv"]}


class BenchError(Exception):
    pass


def check_netlist(text, subcircuit="opamp"):
    """The netlist must hold the op-amp's subcircuit with its five pins in order."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            pins = [word for word in words[2:] if "=" not in word]
            if pins != PORTS:
                raise BenchError(f"subcircuit {subcircuit} has pins {' '.join(pins)}, not {' '.join(PORTS)}")
            return
    raise BenchError(f"the netlist has no subcircuit {subcircuit}")


def probe_devices(text, prefix, chosen, subcircuit="opamp"):
    """The netlist with a 0 V source in series with the drain of every device inside the subcircuit
    for which `chosen(drain, gate, source)` holds (schematic nets, pieces of an extracted net
    included), and the probes' names, vPREFIX_probe1 and on. A device whose drain is already on a
    probe is left alone."""
    lines = text.splitlines()
    inside = False
    probes = []
    for index, line in enumerate(list(lines)):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and not PROBED.match(words[1]) \
                and chosen(*(spice.base_net(word) for word in words[1:4])):
            name = f"v{prefix}_probe{len(probes) + 1}"
            drain = words[1]
            words[1] = f"{prefix}_probe{len(probes) + 1}"
            lines[index] = " ".join(words) + f"\n{name} {drain} {words[1]} 0"
            probes.append(name)
    return "\n".join(lines) + "\n", probes


def probe_tail(text, subcircuit="opamp"):
    """The netlist with a 0 V source in series with the drain of every finger of M5, the device
    inside the subcircuit with its drain on tail and its gate on nbias, and the probes' names."""
    return probe_devices(text, "tail", lambda drain, gate, source: drain == "tail" and gate == "nbias", subcircuit)


def probe_sink(text, subcircuit="opamp"):
    """The netlist with a 0 V source in series with the drain of every finger of M7, the device
    inside the subcircuit with its gate on nbias and its source on vss whose drain is on neither
    tail (M5) nor nbias (the diode M8), and the probes' names."""
    return probe_devices(text, "sink", lambda drain, gate, source: gate == "nbias" and source == "vss"
                         and drain not in ("tail", "nbias"), subcircuit)


def current(probes):
    """The expression of the current through the probes, into the devices' drains."""
    return " + ".join(f"i(v.xdut.{name})" for name in probes) or "0"


def probe_lines(probes, ibias_ua, sink_probes=()):
    """Variables of the decks: the tail current's expression and its least value, and the second stage's current."""
    # the reference runs at 0.63 to 1.67 times its typical current over the corners (R22)
    least = 0.3 * 4 * ibias_ua
    return (f"* the tail current, {len(probes)} finger(s) of M5 found, and the second stage's, "
            f"{len(sink_probes)} finger(s) of M7 found\n.control\nset tail_current = \"{current(probes)}\"\n"
            f"set tail_least_ua = {least:g}\nset sink_current = \"{current(sink_probes)}\"\n.endc\n")


def kit_lines(kit, sizes):
    """The kit's file for the decks, with the sizes of its replica devices filled in from the sizes file."""
    with open(os.path.join(BENCHES, f"opamp_kit_{KITS[kit]}.sp")) as stream:
        text = stream.read()
    if sizes is not None:
        from onepair.blocks.opamp import Opamp
        for name, value in replica_values(Opamp.from_file(sizes, kit)).items():
            text = text.replace("{" + name + "}", value)
    left = sorted(set(re.findall(r"\{(m7c?_[wl])\}", text)))
    if left:
        raise BenchError(f"the kit's lines need the sizes file for {', '.join(left)}")
    return text


def replica_values(amplifier):
    """W of one finger and L of M7 and M7c, as the kit's replica lines take them."""
    values = {}
    for part, prefix in (("sink", "m7"), ("cascode", "m7c")):
        try:
            parameters = amplifier.part(part).parameters
        except KeyError:
            continue
        values[f"{prefix}_w"] = amplifier.kit.size(round(parameters["w"] * 1000))
        values[f"{prefix}_l"] = amplifier.kit.size(round(parameters["l"] * 1000))
    return values


def stage(bench, kit, sizes, header, netlist, folder):
    """Write the run folder: the deck and the files that it includes."""
    with open(netlist) as stream:
        text = stream.read()
    check_netlist(text)
    text, sink_probes = probe_sink(text)
    text, probes = probe_tail(text)
    if bench == "op" and not sink_probes:
        raise BenchError("subcircuit opamp has no finger of M7 (gate on nbias, source on vss, drain on neither "
                         "tail nor nbias), whose current the op bench prints")
    with open(os.path.join(folder, "bench_cells.spice"), "w") as stream:
        stream.write(text)
    shutil.copyfile(header, os.path.join(folder, "bench_header.spice"))
    ibias_ua = 4.0
    if sizes is not None:
        from onepair.blocks.opamp import read_sizes
        ibias_ua = read_sizes(sizes)["sizes"]["ibias_ua"]
    with open(os.path.join(folder, "bench_kit.spice"), "w") as stream:
        stream.write(kit_lines(kit, sizes))
        stream.write(probe_lines(probes, ibias_ua, sink_probes))
    deck = os.path.join(folder, f"{bench}.sp")
    shutil.copyfile(os.path.join(BENCHES, f"{bench}.sp"), deck)
    return deck


def figures(output, names):
    """The figures that ngspice printed. Each of `names` must be printed once as a finite number,
    and any other `name = number` line is passed on as it stands."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        if match.group(1) not in names:
            try:
                if math.isfinite(float(match.group(2))):
                    found.setdefault(match.group(1), match.group(2))
            except ValueError:
                pass
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"figure {name} reads '{text}', which is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} reads '{text}', which is not a finite number")
        if name in found:
            raise BenchError(f"figure {name} is printed twice")
        found[name] = text
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opamp_bench.py")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--sizes", help="the op-amp's sizes file, for the replica devices of the kit's file")
    arguments = parser.parse_args(argv)
    names = FIGURES[arguments.bench] + KIT_FIGURES.get((arguments.bench, KITS[arguments.kit]), [])
    try:
        header, schematic, folder = spice.signoff_paths()
        deck = stage(arguments.bench, arguments.kit, arguments.sizes, header, schematic, folder)
        output = spice.run_deck(deck, folder)
        found = figures(output, names)
    except (BenchError, spice.DeckError, OSError, ValueError) as error:
        print(f"opamp_bench: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(f"{arguments.bench} bench:"):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
