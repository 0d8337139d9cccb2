#!/usr/bin/env python3
"""Operating-point decks of the study "Offset of the op-amp under mismatch", on both kits' base-point schematics at tt."""

import math
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from onepair import Kit, revision, spice  # noqa: E402

BUILD = ROOT / "build" / "opamp_offset"
NETLISTS = {"sky130": ROOT / "build" / "opamp.spice", "ihp-sg13g2": ROOT / "build" / "sg13g2" / "opamp.spice"}

# deck, the figures that it must print, and the kits that it runs on
DECKS = [
    ("nodes.sp", ["vos_mv", "vstage1_v", "vmirror_v", "vtail_v"], ["sky130", "ihp-sg13g2"]),
    ("curvature.sp", ["slope_low_uv_mv", "slope_middle_uv_mv", "slope_high_uv_mv", "shift_50mv_uv_mv"],
     ["sky130", "ihp-sg13g2"]),
    ("pair.sp", ["gm1_us", "gm2_us", "gds1_us", "gds2_us", "tail_ua", "cmrr_pair_db"], ["sky130"]),
]
IDEAL_TAIL = ("ideal_tail.sp", ["error_mv", "cmrr_ideal_tail_db"])
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class StudyError(Exception):
    pass


def run(kit_name, deck, names, text, folder):
    """The figures of one deck on the netlist `text` at tt, each printed once as a finite number."""
    kit = Kit(kit_name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(spice.header(kit))
    (folder / "opamp.spice").write_text(text)
    shutil.copy(HERE / deck, folder / deck)
    output = spice.run_deck(str(folder / deck), str(folder), environment=spice.environment(kit, str(folder)))
    found = {}
    for name, value in FIGURE.findall(output):
        if name in found:
            raise StudyError(f"{deck} on {kit_name} printed {name} twice")
        found[name] = float(value)
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise StudyError(f"{deck} on {kit_name} printed no finite {name}")
    return {name: found[name] for name in names}


def ideal_tail(text, tail_ua):
    """The netlist with M5's fingers (drain on tail, gate on nbias) replaced by one source of `tail_ua`."""
    lines = text.splitlines()
    try:
        start = lines.index(".subckt opamp inp inn out vdd vss")
        end = lines.index(".ends opamp")
    except ValueError:
        raise StudyError("the netlist has no subcircuit opamp with its five pins and its .ends line") from None
    kept = []
    removed = 0
    for line in lines[start:end]:
        words = line.split()
        if words and words[0].startswith("X") and words[1:3] == ["tail", "nbias"]:
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise StudyError("the netlist has no finger of M5")
    source = f"Itail tail vss dc {tail_ua:.6g}u"
    return "\n".join(lines[:start] + kept + [source] + lines[end:]) + "\n", removed


def main():
    print(f"commit {revision.describe(ROOT)}")
    try:
        for kit_name, path in NETLISTS.items():
            if not path.is_file():
                raise StudyError(f"{path} is missing, run make all first")
        for kit_name, path in NETLISTS.items():
            text = path.read_text()
            figures = {}
            for deck, names, kits in DECKS:
                if kit_name in kits:
                    figures.update(run(kit_name, deck, names, text, BUILD / kit_name / deck.removesuffix(".sp")))
            if "tail_ua" in figures:
                deck, names = IDEAL_TAIL
                changed, fingers = ideal_tail(text, figures["tail_ua"])
                figures["tail_fingers_replaced"] = fingers
                figures.update(run(kit_name, deck, names, changed, BUILD / kit_name / "ideal_tail"))
            for name, value in figures.items():
                print(f"{kit_name} {name} = {value:.6g}")
    except (StudyError, spice.DeckError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
