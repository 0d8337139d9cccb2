import os
import re

import pytest

from onepair import Kit, cli, netlist
from onepair.blocks import opamp
from onepair.blocks.opamp import (BOUNDS, ESTIMATE_BOUNDS, ESTIMATES, RZ_MAX_OHM, STYLE, VARIABLES, Opamp, SizesError,
                                  array_fingers, fingers, read_sizes, zero_resistor)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASE = {"sky130": os.path.join(ROOT, "cells", "opamp_base_sky130.toml"),
        "ihp-sg13g2": os.path.join(ROOT, "cells", "opamp_base_sg13g2.toml")}
KITS = sorted(BASE)

# An estimate at either end of its bounds needs companions that keep Rz drawable: at the least
# gm6 a small Rz (the least C1 and C2, the largest Cc), at the largest gm6 one above the kit's
# shortest resistor. On SG13G2 the least I7 needs the narrowest M7 and the least Ibias, or the
# reference's cascode diode falls under the card's shortest L.
COMPANIONS = {("gm6_us", 0): {"c1_ff": 0.5, "c2_ff": 2000, "cc_pf": 5},
              ("gm6_us", 1): {"c1_ff": 1e4, "c2_ff": 2e4, "cc_pf": 0.5},
              ("i7_ua", 0): {"w7": 1, "ibias_ua": 2}}


def base(kit_name):
    data = read_sizes(BASE[kit_name])
    return dict(data["sizes"]), dict(data["estimates"])


def step(name, value, direction):
    """A value just past `value`: one 5 nm grid step for a W or L, a thousandth of it otherwise."""
    if name[0] in "wl" and name[1:].isdigit():
        return round(value + direction * 0.005, 3)
    return value * (1 + direction * 1e-3)


def cases():
    for kit_name in KITS:
        short = Kit(kit_name).short_name
        for name in VARIABLES:
            for end in (0, 1):
                yield kit_name, name, end, BOUNDS[short][name]
        for name in ESTIMATES:
            for end in (0, 1):
                yield kit_name, name, end, ESTIMATE_BOUNDS[name]


CASES = list(cases())
IDS = [f"{kit}-{name}-{'low' if end == 0 else 'high'}" for kit, name, end, _ in CASES]


def sizes_text(kit_name, sizes, estimates, extra=""):
    lines = [f'kit = "{kit_name}"', extra, "[sizes]"] + [f"{name} = {sizes[name]!r}" for name in VARIABLES]
    lines += ["[estimates]"] + [f"{name} = {estimates[name]!r}" for name in ESTIMATES]
    return "\n".join(lines) + "\n"


def command(tmp_path, monkeypatch, capsys, kit_name, text):
    """onepair opamp on a sizes file of `text`, run in an empty folder; returns status, stderr and that folder."""
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.chdir(folder)
    status = cli.main(["opamp", "--kit", kit_name, "--sizes", str(sizes), "-o", "build/opamp.spice"])
    return status, capsys.readouterr().err, folder


# the table

def test_bounds_name_every_variable_and_estimate_once():
    for kit_name in KITS:
        bounds = BOUNDS[Kit(kit_name).short_name]
        assert list(bounds) == list(VARIABLES)
        assert all(0 < low < high for low, high in bounds.values())
    assert list(ESTIMATE_BOUNDS) == list(ESTIMATES)
    assert all(0 < low < high for low, high in ESTIMATE_BOUNDS.values())


def test_committed_sizes_files_sit_well_inside():
    files = [*BASE.values(), *(os.path.join(ROOT, "cells", "points", name)
                               for name in sorted(os.listdir(os.path.join(ROOT, "cells", "points"))))]
    files.append(os.path.join(ROOT, "tests", "cases", "size_compare", "opamp_sg13g2.toml"))
    for path in files:
        data = read_sizes(path)
        short = Kit(data["kit"]).short_name
        for values, bounds in ((data["sizes"], BOUNDS[short]), (data["estimates"], ESTIMATE_BOUNDS)):
            for name, (low, high) in bounds.items():
                assert low <= values[name] <= high, (path, name)
        # a factor of four from either end, but for C2's least, which is the load itself
        for name, (low, high) in ESTIMATE_BOUNDS.items():
            assert (low if name == "c2_ff" else 4 * low) < data["estimates"][name] < high / 4, (path, name)
        assert Opamp.from_file(path).rz_ohm < RZ_MAX_OHM / 10


# each end of each bound, through the command

@pytest.mark.parametrize("kit_name, name, end, bounds", CASES, ids=IDS)
def test_value_at_its_bound_builds(tmp_path, monkeypatch, capsys, kit_name, name, end, bounds):
    sizes, estimates = base(kit_name)
    values = {**sizes, **estimates, **COMPANIONS.get((name, end), {}), name: bounds[end]}
    text = sizes_text(kit_name, {key: values[key] for key in VARIABLES}, {key: values[key] for key in ESTIMATES})
    status, error, folder = command(tmp_path, monkeypatch, capsys, kit_name, text)
    assert status == 0, error
    assert os.listdir(folder / "build") == ["opamp.spice"]


@pytest.mark.parametrize("kit_name, name, end, bounds", CASES, ids=IDS)
def test_value_just_past_its_bound_exits_2_with_no_file(tmp_path, monkeypatch, capsys, kit_name, name, end, bounds):
    sizes, estimates = base(kit_name)
    past = step(name, bounds[end], -1 if end == 0 else 1)
    values = {**sizes, **estimates, **COMPANIONS.get((name, end), {}), name: past}
    text = sizes_text(kit_name, {key: values[key] for key in VARIABLES}, {key: values[key] for key in ESTIMATES})
    status, error, folder = command(tmp_path, monkeypatch, capsys, kit_name, text)
    assert status == 2
    assert error.count("\n") == 1
    whose = "the estimates' bounds" if name in ESTIMATES else f"the sizing's bounds on {kit_name}"
    unit = opamp.unit(name)
    assert f"{name} = {past:g} {unit} is outside {whose}, {bounds[0]:g} to {bounds[1]:g} {unit}" in error
    assert os.listdir(folder) == []


@pytest.mark.parametrize("name, value", [("w1", 1e9), ("w1", 1e6), ("gm6_us", 1e-9), ("cc_pf", 1e-9), ("gm6_us", 0.01)])
def test_sizes_that_hung_or_swelled_are_refused(tmp_path, monkeypatch, capsys, name, value):
    sizes, estimates = base("sky130")
    (sizes if name in VARIABLES else estimates)[name] = value
    status, error, folder = command(tmp_path, monkeypatch, capsys, "sky130", sizes_text("sky130", sizes, estimates))
    assert status == 2
    assert f"{name} = {value:g} " in error and "is outside" in error
    assert os.listdir(folder) == []


@pytest.mark.parametrize("line, message", [
    ("w1 = \"big\"", "w1 = 'big' is not a positive number"),
    ("w1 = nan", "w1 = nan is not a positive number"),
    ("w1 = inf", "w1 = inf is not a positive number"),
    ("w1 = true", "w1 = True is not a positive number"),
    ("w1 = ", "is not TOML"),
])
def test_garbled_value_exits_2_with_no_file(tmp_path, monkeypatch, capsys, line, message):
    sizes, estimates = base("ihp-sg13g2")
    text = sizes_text("ihp-sg13g2", sizes, estimates)
    text = "\n".join(line if entry.startswith("w1 = ") else entry for entry in text.splitlines()) + "\n"
    status, error, folder = command(tmp_path, monkeypatch, capsys, "ihp-sg13g2", text)
    assert status == 2
    assert message in error
    assert os.listdir(folder) == []


def test_unknown_top_level_key_exits_2_with_no_file(tmp_path, monkeypatch, capsys):
    sizes, estimates = base("sky130")
    status, error, folder = command(tmp_path, monkeypatch, capsys, "sky130",
                                    sizes_text("sky130", sizes, estimates, extra='colour = "red"'))
    assert status == 2
    assert error.count("\n") == 1 and "has unknown colour" in error
    assert os.listdir(folder) == []


# the Python API

@pytest.mark.parametrize("kit_name", KITS)
def test_api_refuses_out_of_bounds_and_garbled_values(kit_name):
    kit = Kit(kit_name)
    sizes, estimates = base(kit_name)
    low, high = BOUNDS[kit.short_name]["l6"]
    Opamp(kit, dict(sizes, l6=low), estimates)
    with pytest.raises(SizesError, match=rf"l6 = {round(low - 0.005, 3):g} um is outside the sizing's bounds on {kit_name}"):
        Opamp(kit, dict(sizes, l6=round(low - 0.005, 3)), estimates)
    with pytest.raises(SizesError, match=r"c2_ff = 1999 fF is outside the estimates' bounds, 2000 to 20000 fF"):
        Opamp(kit, sizes, dict(estimates, c2_ff=1999))
    with pytest.raises(SizesError, match=r"w1 = '16' is not a number"):
        Opamp(kit, dict(sizes, w1="16"), estimates)
    with pytest.raises(ValueError, match="lack w1"):
        Opamp(kit, {key: value for key, value in sizes.items() if key != "w1"}, estimates)


# Rz, which follows from the estimates and Cc

@pytest.mark.parametrize("kit_name", KITS)
def test_rz_just_inside_and_just_past_its_megohm(kit_name):
    kit = Kit(kit_name)
    sizes, estimates = base(kit_name)
    # Rz goes as 1/gm6 at fixed capacitances, so this gm6 puts it on the bound
    at = zero_resistor(1, estimates["c1_ff"], estimates["c2_ff"], 1000 * sizes["cc_pf"]) / RZ_MAX_OHM
    inside = Opamp(kit, sizes, dict(estimates, gm6_us=at * 1.001))
    assert RZ_MAX_OHM * 0.998 < inside.rz_ohm <= RZ_MAX_OHM
    assert sum(part.kind == "resistor" for part in inside.parts) == {"sky130": 207, "ihp-sg13g2": 96}[kit_name]
    netlist.opamp(inside)
    with pytest.raises(SizesError, match=r"Rz of 1 MOhm from gm6_us, c1_ff, c2_ff and cc_pf is over 1 MOhm"):
        Opamp(kit, sizes, dict(estimates, gm6_us=at * 0.999))


@pytest.mark.parametrize("kit_name, shortest", [("sky130", "0.51 um (rpm.1b + 2 x licon.8a)"), ("ihp-sg13g2", "0.5 um (Rppd.e)")])
def test_rz_under_the_shortest_resistor_is_refused_by_the_kit(kit_name, shortest):
    sizes, estimates = base(kit_name)
    with pytest.raises(SizesError, match=r"Rz of .* ohm from gm6_us, c1_ff, c2_ff and cc_pf is refused by the kit: resistor L "
                                         r"-0\.\d+ um is under the " + re.escape(f"{kit_name} minimum of {shortest}")):
        Opamp(Kit(kit_name), sizes, dict(estimates, gm6_us=1e5))


# the kit's model range behind the bounds

PART_DEVICES = {"pair": ("nmos",), "load": ("pmos",), "tail": ("nmos",), "driver": ("pmos",), "sink": ("nmos",)}


def part_fingers(kit, part, w):
    style = STYLE[kit.short_name]
    if part in ("pair", "load"):
        return fingers(kit, w, style["finger_um"], multiple=2)[1]
    if part == "tail":
        return fingers(kit, w, style["finger_um"])[1]
    return array_fingers(kit, w, style["finger_um"], style["row_units"])[1]


@pytest.mark.parametrize("kit_name", KITS)
def test_every_finger_within_the_bounds_lies_in_the_model_range(kit_name):
    kit = Kit(kit_name)
    bounds = BOUNDS[kit.short_name]
    devices = dict(PART_DEVICES, pair=opamp.PAIR_DEVICES[kit.short_name])
    for part, (w_name, l_name) in opamp.PART_VARIABLES.items():
        if l_name is None:
            continue
        (w_low, w_high), (l_low, l_high) = bounds[w_name], bounds[l_name]
        for device in devices[part]:
            # every W on the grid at both ends of L, and every L on the grid at both ends of W
            for w_nm in range(round(1000 * w_low), round(1000 * w_high) + 1, kit.grid):
                for l in (l_low, l_high):
                    kit.mos_size(device, part_fingers(kit, part, w_nm / 1000), l)
            for l_nm in range(round(1000 * l_low), round(1000 * l_high) + 1, kit.grid):
                for w in (w_low, w_high):
                    kit.mos_size(device, part_fingers(kit, part, w), l_nm / 1000)
            # the card's holes lie beyond the longest L of the bounds
            for hole in kit.module.MODEL_RANGES[kit.model(device)]["holes"]:
                assert hole[2] > 1000 * l_high, (part, device, hole)


def test_kit_range_wins_over_a_wider_bound(monkeypatch):
    kit = Kit("sky130")
    sizes, estimates = base("sky130")
    monkeypatch.setitem(BOUNDS, "sky130", dict(BOUNDS["sky130"], l6=(0.1, 2)))
    with pytest.raises(SizesError, match=r"w6 = 64 um and l6 = 0.1 um give driver fingers of W 8 um and L 0.1 um, which "
                                         r"the kit refuses: L 0.1 um is under the sky130 minimum of 0.15 um"):
        Opamp(kit, dict(sizes, l6=0.1), estimates)


def test_cascode_diode_outside_the_card_is_refused_by_the_kit():
    # the widest M7 at the largest Ibias and the least I7 asks for a diode shorter than the card's L
    kit = Kit("ihp-sg13g2")
    sizes, estimates = base("ihp-sg13g2")
    with pytest.raises(SizesError, match=r"w7, i7_ua and ibias_ua give the reference's cascode diode W 0.3 um and L 0 um, "
                                         r"which the kit refuses: L 0 um is under the ihp-sg13g2 minimum of 0.13 um"):
        Opamp(kit, dict(sizes, w7=200, ibias_ua=20), dict(estimates, i7_ua=0.01))
