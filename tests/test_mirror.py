import klayout.db as db
import pytest

from onepair import GuardRing, Kit, Mirror, Mos, netlist
from onepair.primitives import patterns

from conftest import flat_region, pin_metals


def readme_mirror(sky130):
    return Mirror(sky130, ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    kit = Kit("sky130")
    path = tmp_path_factory.mktemp("mirror") / "mirror.gds"
    readme_mirror(kit).build().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return kit, layout, layout.top_cell()


def test_units_and_ports(sky130):
    mirror = readme_mirror(sky130)
    assert mirror.units == "BBABB"
    assert mirror.fingers() == {"A": 1, "B": 4}
    assert mirror.ports == ["in", "out", "s", "b"]


def test_every_pin_is_labelled_on_metal_in_the_top_cell(built):
    kit, layout, top = built
    found = pin_metals(kit, layout, top, ["met1", "met2"])
    assert found == {"in": "met2", "out": "met2", "s": "met2", "b": "met1"}


def test_gate_count_includes_the_dummies(built):
    kit, layout, top = built
    gates = flat_region(layout, top, kit.layers["poly"]) & flat_region(layout, top, kit.layers["diff"])
    assert gates.count() == 5 + 2


def test_everything_on_the_grid(built):
    kit, layout, top = built
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % kit.grid == 0 and point.y % kit.grid == 0


def test_schematic_unit_counts(sky130):
    text = netlist.mirror(sky130, (1, 4), 2, 1, "ABBA")
    lines = text.splitlines()
    assert lines[0] == ".subckt mirror in out s b"
    assert sum(line.startswith("XA") for line in lines) == 1
    assert sum(line.startswith("XB") for line in lines) == 4
    assert "m=" not in text
    assert "XB1 out in s b sky130_fd_pr__nfet_01v8 w=2 l=1" in lines


def test_schematic_carries_doubled_counts(sky130):
    text = netlist.mirror(sky130, (1, 1), 2, 1, "ABBA")
    assert sum(line.startswith("XA") for line in text.splitlines()) == 2
    assert sum(line.startswith("XB") for line in text.splitlines()) == 2


def test_schematic_lists_the_dummies_of_every_row(sky130):
    one_row = netlist.mirror(sky130, (1, 4), 2, 1, "ABBA", dummies=1).splitlines()
    two_rows = netlist.mirror(sky130, (1, 3), 0.42, 0.15, "ABBB/BBBA", dummies=2).splitlines()
    none = netlist.mirror(sky130, (1, 4), 2, 1, "ABBA", dummies=0).splitlines()
    assert [line for line in one_row if line.startswith("XD")] == [
        "XDUMMY1 b b b b sky130_fd_pr__nfet_01v8 w=2 l=1",
        "XDUMMY2 b b b b sky130_fd_pr__nfet_01v8 w=2 l=1",
    ]
    assert sum(line.startswith("XD") for line in two_rows) == 2 * 2 * 2
    assert not any(line.startswith("XD") for line in none)


def test_three_outputs(sky130):
    mirror = Mirror(sky130, ratio="1:4:12", w=1, l=0.5, pattern="ABBA", dummies=0)
    assert mirror.ports == ["in", "out1", "out2", "s", "b"]
    cell = mirror.build()
    assert {pin.name for pin in cell.pins} == {"in", "out1", "out2", "s", "b"}


def test_pmos_mirror_sits_in_its_well(sky130):
    cell = Mirror(sky130, ratio=(1, 1), w=4, l=2, pattern="ABBA", dummies=1, device="pmos").build()
    layout, top = cell.layout, cell.top
    well = flat_region(layout, top, sky130.layers["nwell"]).merged()
    diffusion = flat_region(layout, top, sky130.layers["diff"])
    assert (diffusion - well.sized(-sky130.rule("difftap.8"))).is_empty()
    assert well.count() == 1


def test_explicit_rows(sky130):
    mirror = Mirror(sky130, ratio=(1, 3), w=1, l=1, pattern="ABBB/BBBA", dummies=1)
    assert mirror.fingers() == {"A": 2, "B": 6}
    cell = mirror.build()
    gates = flat_region(cell.layout, cell.top, sky130.layers["poly"]) & flat_region(cell.layout, cell.top, sky130.layers["diff"])
    assert gates.count() == 8 + 4


def test_ring_is_one_closed_loop(sky130):
    ring = GuardRing(sky130, "ptap", db.Box(0, 0, 5000, 3000)).build()
    for layer in ("tap", "li1", "met1"):
        merged = flat_region(ring.layout, ring.top, sky130.layers[layer]).merged()
        assert merged.count() == 1, layer
        assert merged[0].holes() == 1, layer


def test_unknown_ring_kind(sky130):
    with pytest.raises(ValueError, match="unknown ring"):
        GuardRing(sky130, "nokind", db.Box(0, 0, 1000, 1000))


def test_multifinger_device_pins_and_gates(sky130):
    cell = Mos(sky130, device="pmos", w=0.42, l=0.15, fingers=3).build()
    assert {pin.name for pin in cell.pins} == {"d", "g", "s", "b"}
    gates = flat_region(cell.layout, cell.top, sky130.layers["poly"]) & flat_region(cell.layout, cell.top, sky130.layers["diff"])
    assert gates.count() == 3


def test_degenerated_output_has_its_own_source_pin(sky130):
    mirror = Mirror(sky130, ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1, sources=("s", "sr"))
    assert mirror.ports == ["in", "out", "s", "sr", "b"]
    lines = netlist.mirror(sky130, (1, 4), 2, 1, "ABBA", sources=("s", "sr")).splitlines()
    assert lines[0] == ".subckt mirror in out s sr b"
    assert "XA1 in in s b sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert sum(line.startswith("XB") and line.split()[3] == "sr" for line in lines) == 4


@pytest.mark.parametrize("sources", [("s",), ("s", "sr", "st"), ("s", "in"), ("s", "out"), ("s", "b"), ("s", "1x")])
def test_bad_source_pins_are_refused(sky130, sources):
    with pytest.raises(ValueError, match="source"):
        Mirror(sky130, ratio=(1, 4), w=2, l=1, sources=sources)
    with pytest.raises(ValueError, match="source"):
        netlist.mirror(sky130, (1, 4), 2, 1, sources=sources)
