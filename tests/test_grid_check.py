import klayout.db as db
import pytest

from onepair.checks import CheckError, grid
from onepair.checks.__main__ import main as check_command

MET4 = (71, 20)
MET3 = (70, 20)


def written(tmp_path, draw, dbu=0.001, name="cell.gds"):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    draw(layout, top)
    path = str(tmp_path / name)
    layout.write(path)
    return path


def boxes(*placed):
    def draw(layout, top):
        for layer, box in placed:
            top.shapes(layout.layer(*layer)).insert(box)
    return draw


def checked(path, kit):
    lines = []
    passed = grid.run(path, kit, out=lines.append)
    return passed, "\n".join(lines)


# vertices at and past the grid

def test_a_box_exactly_on_the_grid_passes(sky130, tmp_path):
    path = written(tmp_path, boxes((MET4, db.Box(-5, 0, 1005, 2000))))
    passed, text = checked(path, sky130)
    assert passed, text
    assert "4 vertices on the 5 nm grid, pass" in text
    assert check_command(["--kit", "sky130", "--only", "grid", path]) == 0


@pytest.mark.parametrize("box, place", [(db.Box(0, 0, 1006, 2000), "(1.006, 0.000)"),
                                        (db.Box(0, -1, 1000, 2000), "(0.000, -0.001)"),
                                        (db.Box(0, 0, 1000, 1999), "(0.000, 1.999)")])
def test_one_corner_a_nanometre_off_fails(sky130, tmp_path, box, place):
    path = written(tmp_path, boxes((MET4, db.Box(0, 0, 500, 500)), (MET4, box)))
    passed, text = checked(path, sky130)
    assert not passed
    assert f"FAIL met4 71/20: vertex at {place} um is off the 5 nm grid" in text
    assert check_command(["--kit", "sky130", "--only", "grid", path]) == 1


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_the_lowest_layer_then_lowest_vertex_is_named(sky130, tmp_path, order):
    placed = [(MET4, db.Box(1, 1, 1000, 1000)), (MET3, db.Box(0, 7, 1000, 1000)), (MET3, db.Box(3, 2, 1000, 1000))]
    if order == "high first":
        placed.reverse()
    passed, text = checked(written(tmp_path, boxes(*placed)), sky130)
    assert not passed
    assert "FAIL met3 70/20: vertex at (0.003, 0.002) um" in text
    assert "8 of 12 vertices off the grid" in text


# shapes other than boxes

def test_a_polygon_hole_off_the_grid_fails(sky130, tmp_path):
    def draw(layout, top):
        polygon = db.Polygon(db.Box(0, 0, 3000, 3000))
        polygon.insert_hole(db.Box(1000, 1000, 2002, 2000))
        top.shapes(layout.layer(*MET4)).insert(polygon)

    passed, text = checked(written(tmp_path, draw), sky130)
    assert not passed
    assert "vertex at (2.002, 1.000) um" in text


def test_a_path_counts_by_its_outline(sky130, tmp_path):
    # The spine lies on the grid and the width is odd, so both edges land on a half step.
    def draw(layout, top):
        top.shapes(layout.layer(*MET4)).insert(db.Path([db.Point(0, 0), db.Point(2000, 0)], 205))

    passed, text = checked(written(tmp_path, draw), sky130)
    assert not passed
    assert "FAIL met4 71/20" in text


def test_a_label_off_the_grid_is_not_counted(sky130, tmp_path):
    def draw(layout, top):
        top.shapes(layout.layer(*MET4)).insert(db.Box(0, 0, 1000, 1000))
        top.shapes(layout.layer(71, 5)).insert(db.Text("a", db.Trans(db.Point(502, 503))))

    passed, text = checked(written(tmp_path, draw), sky130)
    assert passed, text


def test_an_instance_placed_off_the_grid_fails(sky130, tmp_path):
    def draw(layout, top):
        child = layout.create_cell("child")
        child.shapes(layout.layer(*MET4)).insert(db.Box(0, 0, 1000, 1000))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(2002, 0)))

    passed, text = checked(written(tmp_path, draw), sky130)
    assert not passed
    assert "vertex at (2.002, 0.000) um" in text
    assert "4 of 8 vertices off the grid" in text


def test_an_unknown_layer_is_named_by_its_numbers(sky130, tmp_path):
    passed, text = checked(written(tmp_path, boxes(((250, 3), db.Box(0, 0, 1001, 1000)))), sky130)
    assert not passed
    assert "FAIL layer 250/3: vertex at (1.001, 0.000) um" in text


def test_a_coarse_database_unit_on_the_grid_passes(sky130, tmp_path):
    path = written(tmp_path, boxes((MET4, db.Box(1, 1, 201, 201))), dbu=0.005)
    assert checked(path, sky130)[0]


# inputs that cannot be checked

def test_a_database_unit_that_does_not_divide_the_grid_is_an_error(sky130, tmp_path):
    path = written(tmp_path, boxes((MET4, db.Box(0, 0, 100, 100))), dbu=0.002)
    with pytest.raises(CheckError, match="not a whole number of database units"):
        grid.run(path, sky130)
    assert check_command(["--kit", "sky130", "--only", "grid", path]) == 2


@pytest.mark.parametrize("draw", [lambda layout, top: None,
                                  lambda layout, top: top.shapes(layout.layer(71, 5)).insert(db.Text("a", db.Trans()))],
                         ids=["no shapes", "labels only"])
def test_a_cell_with_nothing_to_check_is_an_error(sky130, tmp_path, draw):
    path = written(tmp_path, draw)
    with pytest.raises(CheckError, match="no shapes to check"):
        grid.run(path, sky130)
    assert check_command(["--kit", "sky130", "--only", "grid", path]) == 2


def test_a_bad_file_among_good_ones_is_an_error(sky130, tmp_path):
    good = written(tmp_path, boxes((MET4, db.Box(0, 0, 1000, 1000))))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a gds stream" * 40)
    assert check_command(["--kit", "sky130", "--only", "grid", good, str(garbled)]) == 2
    assert check_command(["--kit", "sky130", "--only", "grid", good, str(tmp_path / "absent.gds")]) == 2
