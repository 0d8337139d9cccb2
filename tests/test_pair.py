import os

import klayout.db as db
import pytest

from onepair import Kit, KitError, Pair, netlist
from onepair.blocks.opamp import Opamp
from onepair.primitives import MosArray, patterns
from onepair.route import RouteError

from conftest import flat_region, pin_metals


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def readme_pair(kit, **changes):
    options = dict(w=8, l=1, fingers=4, quad=True, ring="ptap")
    options.update(changes)
    return Pair(kit, **options)


def gates(cell, kit):
    gate, diffusion = kit.gate_layers
    return flat_region(cell.layout, cell.top, kit.layers[gate]) & flat_region(cell.layout, cell.top, kit.layers[diffusion])


# unit patterns

@pytest.mark.parametrize("fingers, units", [(4, "AABB/BBAA"), (2, "AB/BA")])
def test_quad_units(sky130, fingers, units):
    assert readme_pair(sky130, fingers=fingers).units == units


@pytest.mark.parametrize("quad", [True, False])
def test_common_centroid_and_counts(sky130, quad):
    pair = readme_pair(sky130, quad=quad)
    centroids = patterns.centroids(pair.units)
    assert centroids["A"] == centroids["B"]
    assert patterns.counts(pair.units) == {"A": 4, "B": 4}
    if not quad:
        assert "/" not in pair.units


# rejected input

@pytest.mark.parametrize("quad", [True, False])
@pytest.mark.parametrize("fingers", [3, 1, 0, 2.0])
def test_finger_count_must_be_even(sky130, quad, fingers):
    with pytest.raises(ValueError, match=rf"even finger count .* not {fingers}"):
        readme_pair(sky130, fingers=fingers, quad=quad)


@pytest.mark.parametrize("device, ring", [("pmos", "ptap"), ("nmos", "ntap")])
def test_ring_must_match_the_device(sky130, device, ring):
    with pytest.raises(ValueError, match=f"not {ring}"):
        readme_pair(sky130, device=device, ring=ring)


def test_unknown_device(sky130):
    with pytest.raises(ValueError, match="unknown device 'npn'"):
        readme_pair(sky130, device="npn", ring=None)


# built cell

@pytest.fixture(scope="module")
def built(tmp_path_factory, sky130):
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    readme_pair(sky130).build().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_every_pin_is_labelled_on_metal(built, sky130):
    layout, top = built
    found = pin_metals(sky130, layout, top, ["met1", "met2"])
    assert sorted(found) == sorted(Pair.ports)
    assert found["b"] == "met1"


def test_quad_gate_count_includes_the_dummies(built, sky130):
    layout, top = built
    found = flat_region(layout, top, sky130.layers["poly"]) & flat_region(layout, top, sky130.layers["diff"])
    assert found.count() == 2 * 4 + 2 * 2


def test_one_row_gate_count_includes_the_dummies(sky130):
    cell = readme_pair(sky130, quad=False).build()
    assert gates(cell, sky130).count() == 2 * 4 + 2


def test_pmos_pair_sits_in_its_well(sky130):
    cell = readme_pair(sky130, device="pmos", ring="ntap").build()
    well = flat_region(cell.layout, cell.top, sky130.layers["nwell"]).merged()
    diffusion = flat_region(cell.layout, cell.top, sky130.layers["diff"])
    assert (diffusion - well.sized(-sky130.rule("difftap.8"))).is_empty()
    assert gates(cell, sky130).count() == 2 * 4 + 2 * 2


# schematic

def test_schematic_has_four_units_a_device(sky130):
    lines = netlist.pair(sky130, "nmos", 8, 1, 4).splitlines()
    assert lines[0] == ".subckt pair d1 d2 g1 g2 s b"
    assert lines[-1] == ".ends pair"
    for letter, nets in (("A", ["d1", "g1", "s", "b"]), ("B", ["d2", "g2", "s", "b"])):
        units = [line.split() for line in lines if line.startswith(f"X{letter}")]
        assert len(units) == 4
        for unit in units:
            assert unit[1:5] == nets
            assert unit[5:] == ["sky130_fd_pr__nfet_01v8", "w=8", "l=1"]
    assert not any("m=" in line for line in lines)


def test_schematic_lists_the_dummies_of_every_row(sky130):
    one_row = netlist.pair(sky130, "nmos", 8, 1, 4, quad=False, dummies=1).splitlines()
    quad = netlist.pair(sky130, "nmos", 8, 1, 4, quad=True, dummies=2).splitlines()
    assert sum(line.startswith("XD") for line in one_row) == 2
    assert sum(line.startswith("XD") for line in quad) == 2 * 2 * 2
    assert all(line.split()[1:5] == ["b"] * 4 for line in quad if line.startswith("XD"))


# least L of the quad

LEAST_L = [("sky130", "nmos", 8, 0.435), ("sky130", "pmos", 8, 0.435), ("ihp-sg13g2", "nmos", 8, 0.305),
           ("ihp-sg13g2", "pmos", 8, 0.305), ("ihp-sg13g2", "nmos", 0.25, 0.245)]


def quad_array(kit, device, w, l):
    """The quad's array without the Pair's own check on L."""
    nets = {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}}
    return MosArray(kit, device=device, w=w, l=l, pattern="AABB/BBAA", nets=nets)


@pytest.mark.parametrize("kit_name, device, w, least", LEAST_L)
def test_quad_is_refused_just_under_its_least_l(kit_name, device, w, least):
    kit = Kit(kit_name)
    with pytest.raises(ValueError, match=rf"a quad of {device} W {w:g} um needs L of at least {least:g} um on {kit_name}, "
                                         rf"not {least - 0.005:g} um"):
        readme_pair(kit, device=device, w=w, l=round(least - 0.005, 3), ring=None)
    cell = readme_pair(kit, device=device, w=w, l=least, ring=None).build()
    assert gates(cell, kit).count() == 2 * 4 + 2 * 2


@pytest.mark.parametrize("kit_name, device, w, least", LEAST_L)
def test_least_l_is_where_the_router_first_passes(kit_name, device, w, least):
    kit = Kit(kit_name)
    quad_array(kit, device, w, least).build()
    with pytest.raises(RouteError, match=r"d1 and g2 closer than"):
        quad_array(kit, device, w, round(least - 0.005, 3)).build()


@pytest.mark.parametrize("kit_name, least", [("sky130", 0.435), ("ihp-sg13g2", 0.305)])
def test_every_longer_l_builds(kit_name, least):
    kit = Kit(kit_name)
    for l_nm in list(range(round(1000 * least), 1001, 5)) + [1500, 2000, 3000, 4000]:
        readme_pair(kit, l=l_nm / 1000).build()


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_one_row_pair_builds_at_the_kits_least_l(kit_name):
    kit = Kit(kit_name)
    shortest = kit.devices["nmos"]["l_min"][1] / 1000
    assert gates(readme_pair(kit, quad=False, l=shortest).build(), kit).count() == 2 * 4 + 2


def test_quad_with_a_garbled_l_fails(sky130):
    with pytest.raises(KitError, match="L 'short' is not a number"):
        readme_pair(sky130, l="short")


def test_row_clearance_is_the_least_over_every_pair_of_rows(sky130):
    # a wide gate net moves its channel, so the two pairs of rows clear by different distances
    nets = {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}}
    unit = sky130.mos(db.Layout(), "nmos", 2000, 300)

    def clearance(pattern, currents):
        return MosArray(sky130, w=2, l=0.3, pattern=pattern, nets=nets, currents=currents).row_clearance(unit)

    for currents in ({"g2": 200}, {"g1": 200}):
        lower, upper = clearance("AB/BA", currents), clearance("BA/AB", currents)
        assert lower != upper
        assert clearance("AB/BA/AB", currents) == min(lower, upper)
    assert clearance("AB", {}) is None


# the op-amp's arrays at short L

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("w1", [1, 64])
def test_op_amp_pair_routes_at_the_least_l1_of_the_sizing(kit_name, w1):
    base = Opamp.from_file(os.path.join(ROOT, "cells", f"opamp_base_{Kit(kit_name).short_name}.toml"))
    amplifier = Opamp(base.kit, dict(base.sizes, w1=w1, l1=0.5), base.estimates)
    amplifier.part("pair").primitive(base.kit).build()


@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="the SG13G2 driver in two rows or more (W6 over 40 um) routes only from L6 0.305 um, while the "
                          "sizing's bounds start at 0.13 um; the op-amp's layout is not drawn yet")
def test_op_amp_driver_routes_at_the_least_l6_of_the_sizing():
    base = Opamp.from_file(os.path.join(ROOT, "cells", "opamp_base_sg13g2.toml"))
    amplifier = Opamp(base.kit, dict(base.sizes, w6=200, l6=0.13), base.estimates)
    amplifier.part("driver").primitive(base.kit).build()
