import klayout.db as db
import pytest

from onepair import Kit


@pytest.fixture(scope="session")
def sky130():
    return Kit("sky130")


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def labels(layout, cell, layer):
    found = {}
    for shape in cell.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found
