import klayout.db as db
import pytest

from onepair import Cell, GuardRing, Kit, Mirror, Mos
from onepair.checks import CheckError, ring
from onepair.checks.__main__ import main as check_command
from onepair.primitives.mos_array import RING_FOR

MARGIN = 400


def ringed(kit, device="nmos", offsets=(0,)):
    """One minimum device per offset, each in its own guard ring."""
    cell = Cell(kit, "ringed")
    rings = []
    for x in offsets:
        drawn = kit.mos(cell.layout, device, 420, 150, 1, name=f"{device}_{x}")
        cell.top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(x, 0)))
        guard = GuardRing(kit, RING_FOR[device], drawn.cell.bbox().moved(x, 0).enlarged(MARGIN, MARGIN))
        guard.draw(cell)
        rings.append(guard)
    return cell, rings


def carve(cell, layer, box):
    shapes = cell.top.shapes(cell.layer(layer))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def right_side(guard):
    return guard.segments()[3]


def slit(side, keep=0):
    """A one-grid cut across a vertical ring side, leaving `keep` nm of it standing."""
    y = side.center().y
    return db.Box(side.left, y, side.right - keep, y + 5)


def cuts(cell, layer, side):
    found = db.Region(cell.top.shapes(cell.layer(layer))) & db.Region(side)
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: box.bottom)


def um(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})-({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def check(cell, tmp_path, name="ring.gds"):
    path = str(tmp_path / name)
    cell.write(path)
    lines = []
    passed = ring.run(path, cell.kit, out=lines.append)
    return passed, "\n".join(lines)


def failures(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_closed_ring_passes(sky130, tmp_path, device):
    cell, _ = ringed(sky130, device)
    passed, text = check(cell, tmp_path)
    assert passed, text
    assert "1 device(s), tap closed, licon closed, li1 closed, mcon closed, met1 closed" in text


def test_missing_side_fails_on_the_tap(sky130, tmp_path):
    cell, (guard,) = ringed(sky130)
    for name, _ in sky130.ring_layers:
        carve(cell, name, right_side(guard))
    passed, text = check(cell, tmp_path)
    assert not passed
    assert failures(text) and all(line.startswith("FAIL tap: device at") for line in failures(text))
    assert "inside no closed tap loop; open tap shape at" in text


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_one_grid_gap_fails_on_its_layer(sky130, tmp_path, layer):
    cell, (guard,) = ringed(sky130)
    gap = slit(right_side(guard))
    carve(cell, layer, gap)
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    if layer == "tap":
        assert line.startswith("FAIL tap: device at")
    else:
        assert line.startswith(f"FAIL {layer} open on the ring at {um(guard.outer())}")
        assert line.endswith(f"not covered at {um(gap)}")


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_notch_leaving_one_grid_passes(sky130, tmp_path, layer):
    cell, (guard,) = ringed(sky130)
    carve(cell, layer, slit(right_side(guard), keep=5))
    passed, text = check(cell, tmp_path)
    assert passed, text


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_side_without_cuts_fails_on_the_cut_layer(sky130, tmp_path, layer):
    cell, (guard,) = ringed(sky130)
    carve(cell, layer, right_side(guard))
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    assert line.startswith(f"FAIL {layer} open on the ring")


def test_one_missing_licon_is_tolerated(sky130, tmp_path):
    # licon pitch 340 nm, so one missing cut leaves 510 nm, exactly twice licon.1 plus licon.2
    cell, (guard,) = ringed(sky130)
    row = cuts(cell, "licon", right_side(guard))
    carve(cell, "licon", row[len(row) // 2])
    passed, text = check(cell, tmp_path)
    assert passed, text


def test_licon_gap_one_grid_over_the_limit_fails(sky130, tmp_path):
    cell, (guard,) = ringed(sky130)
    row = cuts(cell, "licon", right_side(guard))
    middle = len(row) // 2
    carve(cell, "licon", row[middle])
    carve(cell, "licon", row[middle + 1])
    cell.draw("licon", row[middle + 1].moved(0, 5))
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    assert line.startswith("FAIL licon open")


def test_one_missing_mcon_exceeds_the_limit(sky130, tmp_path):
    # The tap's mcon pitch is 360 nm, so one missing cut leaves 550 nm, over the
    # 530 nm allowed (twice ct.1 plus ct.2).
    cell, (guard,) = ringed(sky130)
    row = cuts(cell, "mcon", right_side(guard))
    carve(cell, "mcon", row[len(row) // 2])
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    assert line.startswith("FAIL mcon open")


def test_device_outside_the_ring_fails(sky130, tmp_path):
    cell, _ = ringed(sky130)
    outside = sky130.mos(cell.layout, "nmos", 420, 150, 1, name="outside")
    cell.top.insert(db.CellInstArray(outside.cell.cell_index(), db.Trans(5000, 0)))
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    assert line.startswith("FAIL tap: device at (5.") and line.endswith("inside no closed tap loop")


def test_device_without_ring_fails(sky130, tmp_path):
    cell = Cell(sky130, "bare_device")
    drawn = sky130.mos(cell.layout, "nmos", 420, 150, 1)
    cell.top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    passed, text = check(cell, tmp_path)
    assert not passed
    assert "0 ring(s), 1 device(s), 1 failure(s)" in text


def test_two_closed_rings_pass(sky130, tmp_path):
    cell, _ = ringed(sky130, offsets=(0, 5000))
    passed, text = check(cell, tmp_path)
    assert passed, text
    assert "2 ring(s), 2 device(s), pass" in text


@pytest.mark.parametrize("broken", [0, 1])
def test_either_of_two_rings_open_fails(sky130, tmp_path, broken):
    cell, rings = ringed(sky130, offsets=(0, 5000))
    carve(cell, "met1", slit(right_side(rings[broken])))
    passed, text = check(cell, tmp_path)
    assert not passed
    (line,) = failures(text)
    assert line.startswith(f"FAIL met1 open on the ring at {um(rings[broken].outer())}")


def test_missing_file(sky130, tmp_path):
    path = str(tmp_path / "absent.gds")
    with pytest.raises(CheckError):
        ring.run(path, sky130)
    assert check_command(["--only", "ring", "--kit", "sky130", path]) == 2


def test_garbled_file(sky130, tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(CheckError):
        ring.run(str(path), sky130)
    assert check_command(["--only", "ring", "--kit", "sky130", str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "Traceback" not in error


def test_no_gate(sky130, tmp_path):
    cell = Cell(sky130, "bare")
    GuardRing(sky130, "ptap", db.Box(0, 0, 2000, 2000)).draw(cell)
    path = cell.write(str(tmp_path / "bare.gds"))
    with pytest.raises(CheckError, match="no device"):
        ring.run(path, sky130)
    assert check_command(["--only", "ring", "--kit", "sky130", path]) == 2


def test_command_exit_codes(sky130, tmp_path):
    good, _ = ringed(sky130)
    bad, (guard,) = ringed(sky130)
    carve(bad, "met1", slit(right_side(guard)))
    good_path = good.write(str(tmp_path / "good.gds"))
    bad_path = bad.write(str(tmp_path / "bad.gds"))
    assert check_command(["--only", "ring", "--kit", "sky130", good_path]) == 0
    assert check_command(["--only", "ring", "--kit", "sky130", good_path, bad_path]) == 1
    assert check_command(["--only", "ring", "--kit", "nokit", good_path]) == 2
    assert check_command(["--only", "ring", "--kit", "sky130"]) == 2


def test_built_cells_pass(tmp_path):
    kit = Kit("sky130")
    cells = [
        Mirror(kit, ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1).build(),
        Mos(kit, "pmos", 0.42, 0.15, 3).build(),
    ]
    for index, cell in enumerate(cells):
        passed, text = check(cell, tmp_path, f"cell{index}.gds")
        assert passed, text


def test_resistor_in_its_ring_passes_and_without_it_fails(sky130, tmp_path):
    from onepair import Resistor

    cell = Resistor(sky130, w=0.35, l=2).build()
    path = str(tmp_path / "resistor.gds")
    cell.write(path)
    assert ring.run(path, sky130, out=lambda line: None)

    bare = Cell(sky130, "bare")
    bare.top.insert(db.CellInstArray(sky130.resistor(bare.layout, 350, 2000).cell.cell_index(), db.Trans()))
    path = str(tmp_path / "bare.gds")
    bare.write(path)
    assert not ring.run(path, sky130, out=lambda line: None)
