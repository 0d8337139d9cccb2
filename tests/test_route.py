import itertools

import klayout.db as db
import pytest

from onepair import Cell, Kit, Mirror, Pair
from onepair.primitives import mos_array
from onepair.route import Router, RouteError

from conftest import flat_region

LAYER_RULES = [("met1", "m1.1", "m1.2"), ("met2", "m2.1", "m2.2"), ("met3", "m3.1", "m3.2")]


@pytest.fixture
def router(sky130):
    return Router(Cell(sky130, "routed"))


def drawn_channel(router, tracks):
    """A wire on every met2 track, with a met1-to-met3 stack on it at its own x."""
    wires, landings = {}, {}
    for index, (net, track) in enumerate(tracks.items()):
        wires[net] = router.wire(net, track, 0, 1000 * (len(tracks) + 1))
        landings[net] = router.via(net, 1000 * (index + 1), track.cut, "met1", "met3", [track])["met2"]
    return wires, landings


def nets_on(router, layer):
    regions = {}
    for net, box in router.shapes.get(layer, []):
        regions.setdefault(net, db.Region()).insert(box)
    return {net: region.merged() for net, region in regions.items()}


# rule table

@pytest.mark.parametrize("layer, width, spacing", LAYER_RULES)
def test_pitch_is_width_plus_spacing(router, sky130, layer, width, spacing):
    assert router.pitch(layer) == sky130.rule(width) + sky130.rule(spacing)


@pytest.mark.parametrize("layer", ["met1", "met2", "met3"])
def test_track_at_snaps_to_the_pitch(router, layer):
    pitch = router.pitch(layer)
    for coordinate in (-pitch - 1, -pitch, -1, 0, 1, pitch - 1, pitch, pitch + 1, 1005):
        up = router.track_at(layer, coordinate, 1)
        down = router.track_at(layer, coordinate, -1)
        assert up % pitch == 0 and up - pitch < coordinate <= up
        assert down % pitch == 0 and down <= coordinate < down + pitch


@pytest.mark.parametrize("layer, width, spacing", LAYER_RULES)
def test_width_doubles_above_100_ua(router, sky130, layer, width, spacing):
    assert router.width(layer, 100) == sky130.rule(width)
    assert router.width(layer, 101) == 2 * sky130.rule(width)


# channels

def test_pair_of_tracks_faces_at_the_spacing(router, sky130):
    tracks = router.channel("met2", ["a", "b"], 0)
    wires, landings = drawn_channel(router, tracks)
    assert tracks["b"].center - tracks["a"].center == router.pitch("met2")
    assert wires["b"].bottom - wires["a"].top == sky130.rule("m2.2")

    # landings grow away from the partner
    assert landings["a"].top == wires["a"].top and landings["a"].bottom < wires["a"].bottom
    assert landings["b"].bottom == wires["b"].bottom and landings["b"].top > wires["b"].top
    router.check()


def test_third_net_starts_a_new_pair_clear_of_the_landings(router, sky130):
    tracks = router.channel("met2", ["a", "b", "c"], 0)
    drawn_channel(router, tracks)
    router.check()
    assert tracks["c"].side == tracks["a"].side
    assert (tracks["c"].center - tracks["b"].center) % router.pitch("met2") == 0

    # the gap between the pairs is the spacing, with no empty track to spare
    regions = nets_on(router, "met2")
    spacing = sky130.rule("m2.2")
    assert regions["b"].separation_check(regions["c"], spacing).is_empty()
    assert not regions["b"].separation_check(regions["c"], spacing + router.pitch("met2")).is_empty()


def test_wide_net_keeps_clear_of_both_neighbours(router):
    tracks = router.channel("met2", ["a", "wide", "c"], 0, currents={"wide": 200})
    wires, _ = drawn_channel(router, tracks)
    assert wires["wide"].height() == 2 * router.width("met2")
    router.check()


def test_net_listed_twice_in_a_channel(router):
    with pytest.raises(RouteError, match="net a listed twice"):
        router.channel("met2", ["a", "b", "a"], 0)


def test_direction_down_mirrors_the_channel(router):
    nets = ["a", "b", "c", "d"]
    up = router.channel("met2", nets, 0, 1)
    down = router.channel("met2", nets, 0, -1)
    for net in nets:
        assert down[net].center == -up[net].center
        assert down[net].cut == -up[net].cut


# spacing check

def check_two(router, first, second):
    for net, layer, box in (first, second):
        router.stub(net, layer, box)
    router.check()


def column(x, width=140):
    return db.Box(x, 0, x + width, 2000)


@pytest.mark.parametrize("left, right", [("a", "b"), ("b", "a")])
def test_wires_at_the_spacing_pass(router, left, right):
    check_two(router, (left, "met1", column(0)), (right, "met1", column(280)))


@pytest.mark.parametrize("left, right", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("width", [140, 280])
def test_wires_5_nm_too_close_fail(router, left, right, width):
    with pytest.raises(RouteError, match=r"a and b closer than 140 nm on met1"):
        check_two(router, (left, "met1", column(0, width)), (right, "met1", column(width + 135)))


@pytest.mark.parametrize("left, right", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("overlap", [0, 40])
def test_touching_nets_fail(router, left, right, overlap):
    with pytest.raises(RouteError, match=r"a and b .*met1"):
        check_two(router, (left, "met1", column(0)), (right, "met1", column(140 - overlap)))


def test_same_net_closer_than_the_spacing_passes(router):
    check_two(router, ("a", "met1", column(0)), ("a", "met1", column(200)))


def test_other_layers_are_not_compared(router):
    check_two(router, ("a", "met1", column(0)), ("b", "met2", column(0)))


# via stacks

def test_stack_from_li1_to_met4(router, sky130):
    cell = router.cell
    landings = router.via("n", 1000, 2000, "li1", "met4")
    for (lower, upper), (cut, size_rule, below, above) in sky130.vias.items():
        cuts = [shape.box for shape in cell.top.shapes(cell.layer(cut)).each()]
        size = sky130.rule(size_rule)
        assert cuts == [db.Box(1000 - size // 2, 2000 - size // 2, 1000 + size // 2, 2000 + size // 2)], cut
        for layer, (side, end) in ((lower, below), (upper, above)):
            side, end = sky130.rule(side), sky130.rule(end)
            enclosure = (end, side) if router.horizontal(layer) else (side, end)
            assert cuts[0].enlarged(*enclosure).inside(landings[layer]), (cut, layer)
    for layer in ("met1", "met2", "met3"):
        assert landings[layer].area() >= router.area(layer), layer


@pytest.mark.parametrize("bottom, top", [("met2", "met1"), ("met1", "met1")])
def test_stack_must_run_upwards(router, bottom, top):
    with pytest.raises(RouteError, match="upwards"):
        router.via("n", 0, 0, bottom, top)


# built cells

def routed(build):
    """A cell built while its router is kept, for a look at the recorded shapes."""
    routers = []

    class Recording(Router):
        def __init__(self, cell):
            super().__init__(cell)
            routers.append(self)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mos_array, "Router", Recording)
        cell = build()
    return cell, routers[0]


@pytest.fixture(scope="module", params=["pair", "mirror"])
def built(request):
    kit = Kit("sky130")
    if request.param == "pair":
        return routed(Pair(kit, w=8, l=1, fingers=4, quad=True).build)
    return routed(Mirror(kit, ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1).build)


def test_wires_are_boxes_on_the_grid(built, sky130):
    cell, router = built
    for layer in ("met1", "met2"):
        for net, box in router.shapes[layer]:
            assert isinstance(box, db.Box), (net, layer)
            assert all(value % sky130.grid == 0 for value in (box.left, box.bottom, box.right, box.top)), (net, box)
        assert flat_region(cell.layout, cell.top, sky130.layers[layer]).merged().non_rectilinear().is_empty()


def test_built_cell_on_the_grid(built, sky130):
    cell, _ = built
    for index in cell.layout.layer_indexes():
        for polygon in db.Region(cell.top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % sky130.grid == 0 and point.y % sky130.grid == 0


def test_pair_has_met2_wires_at_exactly_the_spacing(sky130):
    _, router = routed(Pair(sky130, w=8, l=1, fingers=4, quad=True).build)
    spacing = sky130.rule("m2.2")
    regions = nets_on(router, "met2")
    at_spacing = []
    for first, second in itertools.combinations(sorted(regions), 2):
        assert regions[first].separation_check(regions[second], spacing).is_empty(), (first, second)
        if not regions[first].separation_check(regions[second], spacing + 1).is_empty():
            at_spacing.append((first, second))
    assert at_spacing


def test_an_empty_channel_has_no_tracks(sky130):
    router = Router(Cell(sky130, "empty"))
    assert router.channel_past("met1", [], 0, 1) == {}
