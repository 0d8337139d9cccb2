import klayout.db as db
import pytest

from onepair.blocks.bias import Bias

from conftest import pin_metals

KITS = ["sky130", "sg13g2"]


def without_startup(reference):
    reference.parts = [part for part in reference.parts if part.name != "startup"]
    return reference


@pytest.fixture(scope="module", params=KITS)
def built(request):
    reference = Bias(request.getfixturevalue(request.param), 4)
    return reference, reference.build()


def text_count(layout, cell, layers):
    return sum(1 for layer in layers for shape in cell.shapes(layout.layer(*layer)).each() if shape.is_text())


def test_exactly_the_ports_are_labelled_on_metal_in_the_top_cell(built):
    reference, cell = built
    kit = reference.kit
    found = pin_metals(kit, cell.layout, cell.top, list(kit.pin_layers))
    assert sorted(found) == sorted(reference.ports)
    labels = [label for _, label in kit.pin_layers.values()]
    assert text_count(cell.layout, cell.top, labels) == len(reference.ports)


def test_no_part_keeps_its_labels_or_pin_shapes(built):
    reference, cell = built
    layout = cell.layout
    children = [child for child in layout.each_cell() if child.cell_index() != cell.top.cell_index()]
    assert {part.name for part in reference.parts} <= {child.name for child in children}
    for child in children:
        for pin_layer, label_layer in reference.kit.pin_layers.values():
            for layer in (pin_layer, label_layer):
                assert child.shapes(layout.layer(*layer)).is_empty(), (child.name, layer)


def test_everything_on_the_grid(built):
    reference, cell = built
    grid = reference.kit.grid
    for index in cell.layout.layer_indexes():
        for polygon in db.Region(cell.top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0
        for text in db.Texts(cell.top.begin_shapes_rec(index)).each():
            assert text.x % grid == 0 and text.y % grid == 0, text.string


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("current", [2, 20])
def test_builds_at_the_ends_of_the_range_and_without_the_startup_part(request, kit, current):
    kit = request.getfixturevalue(kit)
    whole = Bias(kit, current)
    assert sorted(pin.name for pin in whole.build().pins) == sorted(whole.ports)
    reference = without_startup(Bias(kit, current))
    cell = reference.build()
    assert sorted(pin.name for pin in cell.pins) == sorted(reference.ports)
    assert "startup" not in {child.name for child in cell.layout.each_cell()}
