"""Netlists of the op-amp benches' tests: the base point's schematic, and behavioural stand-ins with a tail."""

import os
import subprocess
import sys

from onepair import netlist, spice
from onepair.blocks.opamp import Opamp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
SIZES = {"sky130": "cells/opamp_base_sky130.toml", "ihp-sg13g2": "cells/opamp_base_sg13g2.toml"}

# Stand-ins use no kit device, so their header holds the supply and temperature alone.
PLAIN_HEADER = ".temp 27\n.param vdd=1.8\n"

# The bench driver finds M5 as a device inside the op-amp with its drain on tail and its gate on
# nbias, and every deck checks that current, so a behavioural op-amp carries a 16 uA source there.
TAIL = """Xtail tail nbias vss vss tail_source
Rtail vdd tail 10k
Rbias nbias vss 1meg
"""

SOURCE = """.subckt tail_source d g s b
Itail d s 16u
.ends tail_source
"""


def with_tail(text):
    """The netlist with the stand-in tail inside its subcircuit opamp, or as it is without one."""
    marker = ".ends opamp"
    if text.count(marker) != 1:
        return text
    return text.replace(marker, TAIL + marker) + SOURCE


def schematic(kit_name, folder, edit=None):
    """The base point's netlist in `folder`, with `edit` applied to its text."""
    amplifier = Opamp.from_file(os.path.join(ROOT, SIZES[kit_name]), kit_name)
    text = netlist.opamp(amplifier)
    if edit:
        text = edit(text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opamp.spice"
    path.write_text(text)
    return path


def stand_in_run(bench, text, folder):
    """One bench on a behavioural stand-in, with the stand-in tail and a header of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "opamp.spice").write_text(with_tail(text))
    (folder / "header.spice").write_text(PLAIN_HEADER)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "opamp.spice"), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, DRIVER, bench, "--kit", "sky130"], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=300)


def follower_values(kit, path, folder, probes, title="Operating point of the follower"):
    """Values of `probes` (name to expression) in the follower at VDD/2 and 2 pF, at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(kit))
    lets = "".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"\n" for name, expression in probes.items())
    deck = (f"{title}\n.include header.spice\n.include {path}\n"
            "Vdd vdd 0 {vdd}\nVin inp 0 {vdd/2}\nXdut inp out out vdd 0 opamp\nCL out 0 2p\n"
            f".control\nset num_threads=1\nop\n{lets}.endc\n.end\n")
    (folder / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(kit, str(folder)), timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = spice.figures(result.stdout)
    missing = [name for name in probes if name not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return values
