#!/usr/bin/env python3
"""Runs a bias reference deck (ref or startup) on the netlist and corner that signoff hands over.

usage: bias_bench.py ref|startup --kit sky130|ihp-sg13g2 --design-ua I

The deck is plain ngspice and includes bench_header.spice, bench_design.spice, bench_cells.spice
and bench_load.spice from its run folder. This script stages those four files there, from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the kit's load file, runs ngspice and passes on the figures.
"""

import argparse
import os
import re
import shutil
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(BENCHES))

from onepair import spice  # noqa: E402
LOADS = {"sky130": "bias_load_sky130.sp", "ihp-sg13g2": "bias_load_sg13g2.sp"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")

# the net of the start-up device's gate, in the schematic and in the extracted netlist
STARTUP_GATE = "su"

# Inner nets that the decks reach by name (xrun.xdut.n1). ngspice makes a new, unconnected
# node for a name that the subcircuit lacks, so each must be there.
INNER_NETS = ("n1", "p", "nr")


class BenchError(Exception):
    pass


def probe_startup(text, subcircuit="bias"):
    """The netlist with a 0 V source, vstartup, in series with the drain of the start-up device.

    The start-up device is the one MOS inside the subcircuit whose gate is on the net su.
    Returns the new text and whether a device was found. No such subcircuit, a missing inner
    net or more than one such device is an error.
    """
    lines = text.splitlines()
    inside = False
    seen = False
    found = []
    nets = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xrcvm":
            nets.update(word for word in words[1:] if "=" not in word)
            if keyword.startswith("x") and len(words) >= 6 and spice.base_net(words[2]) == STARTUP_GATE:
                found.append(index)
    if not seen:
        raise BenchError(f"the netlist has no subcircuit {subcircuit}")
    missing = [net for net in INNER_NETS if net not in nets]
    if missing:
        raise BenchError(f"subcircuit {subcircuit} has no net {', '.join(missing)}, which the deck reaches by name")
    if len(found) > 1:
        raise BenchError(f"{len(found)} devices have their gate on {STARTUP_GATE}, where one start-up device was expected")
    if not found:
        return text, False
    words = lines[found[0]].split()
    drain = words[1]
    words[1] = "startup_drain"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"vstartup {drain} startup_drain 0")
    return "\n".join(lines) + "\n", True


def stage(bench, kit, design_ua, header, netlist, folder):
    """Write the run folder: the deck and the four files that it includes."""
    with open(netlist) as stream:
        text = stream.read()
    text, probed = probe_startup(text)
    with open(os.path.join(folder, "bench_cells.spice"), "w") as stream:
        stream.write(text)
    shutil.copyfile(header, os.path.join(folder, "bench_header.spice"))
    shutil.copyfile(os.path.join(BENCHES, LOADS[kit]), os.path.join(folder, "bench_load.spice"))
    with open(os.path.join(folder, "bench_design.spice"), "w") as stream:
        stream.write("* design current of the reference at the typical corner, in uA\n")
        stream.write(f"vdesign design_ua 0 {design_ua:g}\n")
        stream.write(".control\n")
        if probed:
            stream.write("set startup_probe = \"i(v.xrun.xdut.vstartup)\"\n")
        else:
            stream.write(f"echo \"{bench} bench: no device has its gate on su, so i_off_pct is not printed\"\n")
        stream.write(".endc\n")
    deck = os.path.join(folder, f"{bench}.sp")
    shutil.copyfile(os.path.join(BENCHES, f"{bench}.sp"), deck)
    return deck


def figures(output):
    return [(match.group(1), match.group(2)) for match in map(FIGURE.match, output.splitlines()) if match]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bias_bench.py")
    parser.add_argument("bench", choices=["ref", "startup"])
    parser.add_argument("--kit", required=True, choices=sorted(LOADS))
    parser.add_argument("--design-ua", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        header, schematic, folder = spice.signoff_paths()
        deck = stage(arguments.bench, arguments.kit, arguments.design_ua, header, schematic, folder)
        output = spice.run_deck(deck, folder)
    except (BenchError, spice.DeckError, OSError) as error:
        print(f"bias_bench: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    found = figures(output)
    if not found:
        print(f"bias_bench: {arguments.bench}: ngspice printed no figure", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("startup bench:") or line.startswith("ref bench:"):
            print(line)
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
