import klayout.db as db
import pytest

from onepair import Kit, Mirror
from onepair.checks import CheckError, centroid, load
from onepair.checks.__main__ import main as check_command

W, L = 1000, 500
PITCH = 2000
ROW = 3000

# Every net gets a conductor sheet of its own, with holes where other nets' via stacks pass,
# so fingers can sit anywhere without routing.
SHEETS = {"s": "li1", "da": "met1", "db": "met2", "ga": "met3", "gb": "met4"}
NETS = {"A": ("ga", "s", "da"), "B": ("gb", "s", "db")}


def draw(path, kit, places):
    """Single-finger nmos at (letter, x, y) gate centres; letter "." is a dummy with every terminal tied."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        shape = db.Box(x - half_x, y - half_y, x + half_x, y + half_y)
        top.shapes(layout.layer(*kit.layers[layer])).insert(shape)
        return shape

    # fingers and via stacks
    pads = []
    for letter, x, y in places:
        diffusion = box("diff", x, y, L // 2 + 400, W // 2)
        top.shapes(layout.layer(*kit.layers["nsdm"])).insert(diffusion.enlarged(125, 125))
        top.shapes(layout.layer(*kit.layers["poly"])).insert(db.Box(x - L // 2, y - W // 2 - 130, x + L // 2, y + W // 2 + 400))
        points = [(x, y + W // 2 + 250), (x - L // 2 - 200, y), (x + L // 2 + 200, y)]
        for px, py in points:
            box("licon", px, py, 85)
        if letter == ".":
            pads.append((None, "li1", box("li1", x, y + 200, L // 2 + 350, W // 2 + 300)))
            continue
        for net, (px, py) in zip(NETS[letter], points):
            level = kit.metals.index(SHEETS[net])
            for lower, upper in zip(kit.metals[:level], kit.metals[1:level + 1]):
                pads.append((net, lower, box(lower, px, py, 150)))
                box(kit.cuts[(lower, upper)], px, py, 85)

    # sheets and labels
    extent = top.bbox().enlarged(1000, 1000)
    for net, metal in SHEETS.items():
        holes = db.Region([pad.enlarged(50, 50) for owner, layer, pad in pads if layer == metal and owner != net])
        top.shapes(layout.layer(*kit.layers[metal])).insert(db.Region(extent) - holes)
        text = db.Text(net, db.Trans(extent.left + 100, extent.bottom + 100))
        top.shapes(layout.layer(*kit.pin_layers[metal][1])).insert(text)
    layout.write(str(path))
    return str(path)


def row(pattern, y=0, shifts=None):
    shifts = shifts or {}
    return [(letter, index * PITCH + shifts.get(index, (0, 0))[0], y + shifts.get(index, (0, 0))[1]) for index, letter in enumerate(pattern)]


def check(kit, path):
    lines = []
    passed = centroid.run(path, kit, out=lines.append)
    return passed, lines


def measured(kit, path):
    layout, cell = load(path)
    found = centroid.fingers(layout, cell, kit)
    grouped = {device.name: device for device in centroid.devices(found)}
    return found, grouped, centroid.pairs(grouped.values())


def test_aabb_matches_the_hand_figures(sky130, tmp_path):
    path = draw(tmp_path / "aabb.gds", sky130, row("AABB"))
    found, grouped, pairs = measured(sky130, path)
    assert sorted((finger.w, finger.l) for finger in found) == [(W, L)] * 4
    assert sorted(grouped) == ["ga/da", "gb/db"]

    # gates at 0, p, 2p, 3p: A sits at (0 + p) / 2, B at (2p + 3p) / 2
    a_x, b_x = (0 + PITCH) / 2, (2 * PITCH + 3 * PITCH) / 2
    assert abs(grouped["ga/da"].x - a_x) < 1 and abs(grouped["gb/db"].x - b_x) < 1
    assert abs(pairs[0].dx - (b_x - a_x)) < 1 and b_x - a_x == 2 * PITCH

    passed, lines = check(sky130, path)
    assert not passed
    assert "  ga/da: nmos, 2 fingers, centroid x 1.0000 um, y 0.0000 um" in lines
    assert "  gb/db: nmos, 2 fingers, centroid x 5.0000 um, y 0.0000 um" in lines
    assert "  gb/db - ga/da: dx +4.0000 um, dy +0.0000 um, FAIL" in lines


def test_abba_passes_with_no_offset(sky130, tmp_path):
    path = draw(tmp_path / "abba.gds", sky130, row("ABBA"))
    _, _, pairs = measured(sky130, path)
    assert (pairs[0].dx, pairs[0].dy) == (0, 0)
    assert check(sky130, path)[0]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, offset, passes", [(8, 4, True), (10, 5, True), (12, 6, False), (20, 10, False)])
def test_limit_is_one_grid_step(sky130, tmp_path, axis, shift, offset, passes):
    # two rows AB over BA; one A finger moved by `shift` moves A's centroid by half of it
    move = (shift, 0) if axis == "x" else (0, shift)
    places = row("AB", 0, {0: move}) + row("BA", ROW)
    path = draw(tmp_path / "moved.gds", sky130, places)
    _, _, pairs = measured(sky130, path)
    assert (pairs[0].dx, pairs[0].dy) == ((-offset, 0) if axis == "x" else (0, -offset))
    assert check(sky130, path)[0] is passes


@pytest.mark.parametrize("rows", [("AABB",), ("AA", "BB")])
def test_both_orders_fail_with_opposite_sign(sky130, tmp_path, rows):
    offsets = []
    for name, swap in (("ab", False), ("ba", True)):
        places = []
        for number, pattern in enumerate(rows):
            pattern = pattern.translate(str.maketrans("AB", "BA")) if swap else pattern
            places += row(pattern, number * ROW)
        path = draw(tmp_path / f"{name}.gds", sky130, places)
        _, _, pairs = measured(sky130, path)
        offsets.append((pairs[0].dx, pairs[0].dy))
        assert not check(sky130, path)[0]
    assert offsets[0] == (-offsets[1][0], -offsets[1][1])
    assert offsets[0] == ((2 * PITCH, 0) if len(rows) == 1 else (0, ROW))


def test_dummies_are_ignored(sky130, tmp_path):
    path = draw(tmp_path / "dummies.gds", sky130, row("..ABBA."))
    found, grouped, _ = measured(sky130, path)
    assert len(found) == 7
    assert {name: device.fingers for name, device in grouped.items()} == {"ga/da": 2, "gb/db": 2}
    assert check(sky130, path)[0]


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS file\n")
    return str(path)


def no_mos(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "metal.gds"))
    return str(tmp_path / "metal.gds")


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda kit, tmp_path: str(tmp_path / "missing.gds"), "no such file"),
        (lambda kit, tmp_path: garbled(tmp_path), "cannot read"),
        (lambda kit, tmp_path: no_mos(tmp_path), "no MOS finger"),
        (lambda kit, tmp_path: draw(tmp_path / "alone.gds", kit, row("AA")), "no matched pair"),
    ],
)
def test_nothing_to_judge_is_an_error(sky130, tmp_path, capsys, make, message):
    path = make(sky130, tmp_path)
    with pytest.raises(CheckError, match=message):
        centroid.run(path, sky130, out=lambda line: None)
    assert check_command(["--only", "centroid", "--kit", "sky130", path]) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.splitlines()) == 1


def test_command_exit_codes(sky130, tmp_path, capsys):
    good = draw(tmp_path / "abba.gds", sky130, row("ABBA"))
    bad = draw(tmp_path / "aabb.gds", sky130, row("AABB"))
    assert check_command(["--only", "centroid", "--kit", "sky130", good]) == 0
    assert check_command(["--only", "centroid", "--kit", "sky130", good, bad]) == 1
    assert check_command(["--only", "centroid", "--kit", "nokit", good]) == 2
    assert check_command(["--only", "centroid", good]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 2


def test_readme_mirror_passes(tmp_path):
    kit = Kit("sky130")
    path = str(tmp_path / "mirror.gds")
    Mirror(kit, ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1).build().write(path)
    found, grouped, _ = measured(kit, path)
    assert {(finger.w, finger.l) for finger in found} == {(2000, 1000)}
    assert {name: device.fingers for name, device in grouped.items()} == {"in/in": 1, "in/out": 4}
    assert check(kit, path)[0]


def test_interleaved_three_output_mirror_fails(tmp_path):
    kit = Kit("sky130")
    mirror = Mirror(kit, ratio=(1, 4, 12), w=1, l=0.5, pattern="ABAB", dummies=0)
    assert mirror.units == "CCBCCCBCACCBCCCBC"
    path = str(tmp_path / "three.gds")
    mirror.build().write(path)
    found, grouped, _ = measured(kit, path)
    assert {name: device.fingers for name, device in grouped.items()} == {"in/in": 1, "in/out1": 4, "in/out2": 12}
    gates = sorted(finger.x for finger in found)
    pitch = gates[1] - gates[0]
    assert all(right - left == pitch for left, right in zip(gates, gates[1:]))

    # B at units 2, 6, 11 and 15 averages 8.5 against A at 8
    a, b = grouped["in/in"], grouped["in/out1"]
    assert abs((b.x - a.x) - pitch / 2) < 1
    assert not check(kit, path)[0]
