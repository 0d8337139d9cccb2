import math
from fractions import Fraction

import klayout.db as db
import pytest

from onepair import CapArray, Kit, netlist
from onepair.checks import grid
from onepair.primitives.caparray import unit_side
from onepair.primitives.patterns import PatternError

from conftest import echoed, flat_region, ngspice, pin_metals, sky130_library

# SKY130 card sky130_fd_pr__cap_mim_m3_1 at tt: 2 fF/um^2 over (w + 0.15 um)(l + 0.15 um)
AREA_FF_UM2 = 2.0
GROW_UM = 0.15


def places(rows):
    """Positions (column, row) of each letter, bottom row first."""
    found = {}
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            found.setdefault(letter, []).append((column, row))
    return found


# patterns

@pytest.mark.parametrize("groups", ["4:4", "8:8", "2:2", "2:6", "4:2", "2:4:2", "1:2:4"])
def test_every_group_is_centred(sky130, groups):
    array = CapArray(sky130, 100, groups)
    rows = array.rows
    assert len({len(row) for row in rows}) == 1
    centre = (Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2))
    for letter, spots in places(rows).items():
        centroid = (Fraction(sum(x for x, _ in spots), len(spots)), Fraction(sum(y for _, y in spots), len(spots)))
        assert centroid == centre, (groups, letter, rows)


@pytest.mark.parametrize("groups", ["4:4", "8:8", "2:2", "2:6", "4:2", "2:4:2", "1:2:4"])
def test_counts_are_the_groups(sky130, groups):
    array = CapArray(sky130, 100, groups)
    wanted = [int(count) for count in groups.split(":")]
    assert array.counts() == {letter: count for letter, count in zip("ABC", wanted)}


def test_four_four_is_cross_coupled(sky130):
    array = CapArray(sky130, 100, (4, 4))
    assert array.rows == ["ABBA", "BAAB"]
    assert array.units == "ABBA/BAAB"

    # half turn about the centre
    rows, columns = len(array.rows), len(array.rows[0])
    for column, row in places(array.rows)["A"]:
        assert array.rows[rows - 1 - row][columns - 1 - column] == "B"


def test_odd_group_sits_in_the_middle(sky130):
    row = CapArray(sky130, 100, "1:2:4").rows[0]
    assert row == row[::-1]
    assert row[len(row) // 2] == "A"


# refusals

@pytest.mark.parametrize(
    "groups, message",
    [("1:1", "even counts"), ("3:5", "even counts"), ("1:2:1", "at most one odd group")],
)
def test_unbalanced_groups_are_refused(sky130, groups, message):
    with pytest.raises(ValueError, match=message):
        CapArray(sky130, 100, groups)


@pytest.mark.parametrize("groups, message", [("4", "two or more entries"), ("4:x", "not a positive integer"),
                                             ("", "two or more entries")])
def test_garbled_groups_are_refused(sky130, groups, message):
    with pytest.raises(PatternError, match=message):
        CapArray(sky130, 100, groups)


@pytest.mark.parametrize(
    "unit, message",
    [(0.1, "smallest MIM"), (0, "above zero"), (-5, "above zero"), (math.nan, "above zero"),
     (math.inf, "above zero"), (True, "above zero")],
)
def test_bad_unit_is_refused(sky130, unit, message):
    with pytest.raises(ValueError, match=message):
        CapArray(sky130, unit, "4:4")


@pytest.mark.xfail(strict=True, reason="no SKY130 card or rule bounds a MIM, so a 1e9 fF unit is sized (22 mm square) "
                                      "and drawing it runs without end")
def test_huge_unit_is_refused(sky130):
    with pytest.raises(ValueError):
        CapArray(sky130, 1e9, "4:4")


@pytest.mark.parametrize("dummies", [-1, 1.5, True])
def test_bad_dummies_are_refused(sky130, dummies):
    with pytest.raises(ValueError, match="dummies"):
        CapArray(sky130, 100, "4:4", dummies=dummies)


# unit size

@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("unit", [5, 80, 100, 150, 500])
def test_unit_is_met_on_the_grid(name, unit):
    kit = Kit(name)
    step = 2 * kit.grid
    array = CapArray(kit, unit, "4:4")
    assert abs(array.unit_capacitance() / unit - 1) < 0.01
    assert array.side % step == 0

    # no neighbour of an even number of grid steps comes closer
    error = abs(kit.mim_capacitance(array.side, array.side) - unit)
    for side in (array.side - step, array.side + step):
        assert abs(kit.mim_capacitance(side, side) - unit) >= error


def test_smallest_unit(sky130):
    minimum_um = sky130.rule("capm.1") / 1000
    smallest = 2.645
    assert smallest == pytest.approx(AREA_FF_UM2 * (minimum_um + GROW_UM) ** 2)
    assert CapArray(sky130, smallest, "4:4").side == sky130.rule("capm.1")
    with pytest.raises(ValueError, match=r"smallest MIM with its centre on the grid \(1 um square, capm\.1\)"):
        CapArray(sky130, 2.64, "4:4")


def test_smallest_unit_on_sg13g2_is_one_step_over_the_smallest_square(sg13g2):
    # MIM.f sets a square of 1.145 um, 229 steps, so the array's smallest plate is 1.15 um.
    assert sg13g2.mim_smallest_square() == ("MIM.f", 1145)
    smallest = sg13g2.mim_capacitance(1150, 1150)
    assert smallest == pytest.approx(1.5 * 1.15 * 1.15 + 0.04 * 4 * 1.15)
    assert CapArray(sg13g2, smallest, "4:4").side == 1150
    with pytest.raises(ValueError, match=r"smallest MIM with its centre on the grid \(1\.15 um square, MIM\.f\)"):
        CapArray(sg13g2, smallest - 0.001, "4:4")


@pytest.mark.parametrize("name, side", [("sky130", 1000), ("ihp-sg13g2", 1150)])
def test_tolerance_holds_between_the_two_smallest_plates(name, side):
    # The relative gap between neighbouring plates is widest at the smallest one.
    kit = Kit(name)
    larger = side + 2 * kit.grid
    middle = (kit.mim_capacitance(side, side) + kit.mim_capacitance(larger, larger)) / 2
    array = CapArray(kit, middle, "4:4")
    assert array.side in (side, larger)
    assert 0.008 < abs(array.unit_capacitance() / middle - 1) < 0.01


class CoarseKit:
    """A made-up MIM of 1 fF per 1000 nm2 on a 5 nm grid, whose plates 10 nm apart differ by far more than 1 %."""

    grid = 5

    def mim_smallest_square(self):
        return "nokit.1", 100

    def mim_maximum(self):
        return None

    def mim_capacitance(self, w, l):
        return w * l / 1000


@pytest.mark.parametrize("unit, side", [(10.0, 100), (12.1, 110), (10.1, 100), (11.99, 110)])
def test_unit_on_a_coarse_plate_step_is_met_within_1_percent(unit, side):
    assert unit_side(CoarseKit(), unit) == side


@pytest.mark.parametrize("unit", [10.102, 11.97, 11.0])
def test_unit_between_coarse_plates_is_refused(unit):
    with pytest.raises(ValueError, match="within 1%"):
        unit_side(CoarseKit(), unit)


# layout

def written(kit, tmp_path, dummies):
    array = CapArray(kit, 100, "4:4", dummies=dummies)
    path = tmp_path / f"caparray_{dummies}.gds"
    array.build().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return array, layout, layout.top_cell()


def test_pins_are_labelled_on_metal(sky130, tmp_path):
    array, layout, top = written(sky130, tmp_path, 1)
    assert [(pin.name, pin.layer) for pin in array.cell.pins] == [("a", "met4"), ("b", "met4"), ("bot", "met3")]
    assert pin_metals(sky130, layout, top, ["met4", "met3"]) == {"a": "met4", "b": "met4", "bot": "met3"}


@pytest.mark.parametrize("dummies, total", [(1, 24), (0, 8)])
def test_every_unit_is_one_square(sky130, tmp_path, dummies, total):
    array, layout, top = written(sky130, tmp_path, dummies)
    assert 8 + array.dummy_count() == total
    capm = flat_region(layout, top, sky130.layers["capm"])
    assert capm.count() == total
    for polygon in capm.each():
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (array.side, array.side)


# grid and symmetry whatever the unit

SWEEP = range(50, 201, 5)
MIM_LAYERS = {"sky130": "capm", "ihp-sg13g2": "MIM"}


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_every_unit_from_50_to_200_ff_is_on_the_grid(name, tmp_path):
    kit = Kit(name)
    failed = []
    for unit in SWEEP:
        path = str(tmp_path / f"caparray_{unit}.gds")
        CapArray(kit, unit, "2:2", dummies=1).build().write(path)
        lines = []
        if not grid.run(path, kit, out=lines.append):
            failed.append((unit, lines[0]))
    assert not failed, failed


def half_turn(region, centre_box):
    """The region turned by 180 degrees about the centre of the box."""
    return region.transformed(db.Trans(db.Trans.R180, db.Vector(centre_box.left + centre_box.right,
                                                               centre_box.bottom + centre_box.top)))


@pytest.mark.parametrize("name, unit", [("sky130", 80), ("sky130", 100), ("ihp-sg13g2", 100), ("ihp-sg13g2", 150)])
def test_a_and_b_wiring_map_onto_each_other_under_a_half_turn(name, unit, tmp_path):
    kit = Kit(name)
    array = CapArray(kit, unit, "4:4", dummies=1)
    path = str(tmp_path / "caparray.gds")
    array.build().write(path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    units = flat_region(layout, top, kit.layers[MIM_LAYERS[name]]).bbox()
    metal = flat_region(layout, top, kit.layers[kit.mim_layer("top")]).merged()
    nets = {pin: metal.interacting(db.Region(array.cell.pin(pin).box)) for pin in ("a", "b")}
    assert nets["a"].count() == 1 and nets["b"].count() == 1
    assert (half_turn(nets["a"], units) ^ nets["b"]).is_empty()
    assert (half_turn(metal, units) ^ metal).is_empty()


# schematic

def test_netlist_four_four(sky130):
    array = CapArray(sky130, 100, "4:4")
    lines = netlist.caparray(array, "caparray").splitlines()
    assert lines[0] == ".subckt caparray a b bot"
    assert lines[-1] == ".ends caparray"
    side = f"w={array.side / 1000:g} l={array.side / 1000:g}"
    for prefix, net, count in (("XA", "a bot", 4), ("XB", "b bot", 4), ("XD", "bot bot", 16)):
        found = [line for line in lines if line.startswith(prefix)]
        assert len(found) == count
        assert all(f" {net} sky130_fd_pr__cap_mim_m3_1 {side}" in line for line in found)
    assert len(lines) == 2 + 24


def test_netlist_three_groups(sky130):
    text = netlist.caparray(CapArray(sky130, 100, "2:4:2"), "caparray")
    assert text.startswith(".subckt caparray a b c bot\n")
    assert [text.count(f"\nX{letter}") for letter in "ABC"] == [2, 4, 2]


# simulation

FREQUENCY = 1e6


def capacitances(output):
    """Femtofarads into each top plate from the deck's echo lines, failing on anything missing."""
    value = echoed(output, ["c_a", "c_b"])
    return {"a": value["c_a"], "b": value["c_b"]}


@pytest.mark.parametrize("output", ["", "c_a = 400\n", "c_a = 400\nc_b = nan\n"])
def test_missing_or_garbled_simulation_output_fails(output):
    with pytest.raises(AssertionError):
        capacitances(output)


def test_array_against_hand_figure(sky130, tmp_path):
    """Both top plates of 4:4 at 100 fF, from an AC run of the schematic, against the card's closed form."""
    library = sky130_library()

    array = CapArray(sky130, 100, "4:4")
    # Plates a and b sit at 0 V, so the current in each source is that plate's own capacitance to bot.
    measure = "\n".join(f"let c_{net} = 1e15 * imag(i(v{net})) / (2 * pi * {FREQUENCY:g})\necho \"c_{net} = $&c_{net}\""
                        for net in ("a", "b"))
    deck = (f"Capacitor array against the hand figure\n.lib {library} tt\n{netlist.caparray(array, 'caparray')}"
            f"Vbot bot 0 dc 0 ac 1\nVa a 0 0\nVb b 0 0\nXdut a b bot caparray\n"
            f".control\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n{measure}\n.endc\n.end\n")
    output = ngspice(deck, tmp_path)
    value = capacitances(output)

    side_um = array.side / 1000
    hand = 4 * AREA_FF_UM2 * (side_um + GROW_UM) ** 2
    assert abs(hand / 400 - 1) < 0.01

    def close(figure):
        return abs(figure / hand - 1) < 0.01

    print(f"caparray 4:4 at 100 fF, tt: hand {hand:.2f} fF, schematic a {value['a']:.2f} fF, b {value['b']:.2f} fF")
    assert close(value["a"]) and close(value["b"]), (value, hand)

    # half or double the hand figure would not pass
    assert not close(hand / 2) and not close(2 * hand)
