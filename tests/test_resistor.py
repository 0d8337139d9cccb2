import klayout.db as db
import pytest

from onepair import KitError, Resistor, netlist

from conftest import echoed, flat_region, labels, ngspice, pin_metals, sky130_library

WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
LICONS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def built(kit, tmp_path, w, l):
    path = tmp_path / f"resistor_{w}_{l}.gds"
    Resistor(kit, w=w, l=l).build().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(kit, layout, top, name):
    return flat_region(layout, top, kit.layers[name]).merged()


# accepted and refused sizes

@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_fixed_widths_are_accepted(sky130, w):
    resistor = Resistor(sky130, w=w, l=10)
    assert resistor.model == f"sky130_fd_pr__res_high_po_{WIDTHS[w]}"
    assert resistor.squares == pytest.approx(10 / w)


@pytest.mark.parametrize("w", [0.345, 0.355, 0.685, 0.695, 1.0, 5.735])
def test_other_widths_are_refused(sky130, w):
    with pytest.raises(ValueError, match=r"not one of the fixed widths 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um \(rpm\.1b to rpm\.1f\)"):
        Resistor(sky130, w=w, l=10)


def test_shortest_length(sky130):
    assert Resistor(sky130, w=0.69, l=0.51).l_nm == 510
    with pytest.raises(ValueError, match=r"L 0\.505 um is under the sky130 minimum of 0\.51 um \(rpm\.1b \+ 2 x licon\.8a\)"):
        Resistor(sky130, w=0.69, l=0.505)


@pytest.mark.parametrize("w, l", [(0.69, 10.002), (0.6901, 10)])
def test_off_grid_is_refused(sky130, w, l):
    with pytest.raises(KitError, match="not on the 5 nm grid"):
        Resistor(sky130, w=w, l=l)


@pytest.mark.parametrize("w, l", [(None, 10), (0.69, None), ("0.69", 10)])
def test_garbled_size_is_refused(sky130, w, l):
    with pytest.raises((TypeError, ValueError)):
        Resistor(sky130, w=w, l=l)


def test_kit_refuses_what_the_cell_refuses(sky130):
    with pytest.raises(KitError, match="fixed widths"):
        sky130.resistor(db.Layout(), 700, 10000)
    with pytest.raises(KitError, match="minimum"):
        sky130.resistor(db.Layout(), 690, 505)


# kit drawing

@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_kit_device(sky130, w):
    w_nm = sky130.nm(w)
    device = sky130.resistor(db.Layout(), w_nm, 2000)
    assert device.model == f"sky130_fd_pr__res_high_po_{WIDTHS[w]}"
    assert (device.w, device.l) == (w_nm, 2000)
    assert device.squares == pytest.approx(2 / w)
    assert device.body == db.Box(0, 0, w_nm, 2000)
    r0, r1 = device.terminals["r0"][0], device.terminals["r1"][0]
    assert r0.top <= device.body.bottom + sky130.rule("li.5") and r0.bottom == device.outline.bottom
    assert r1.bottom >= device.body.top - sky130.rule("li.5") and r1.top == device.outline.top


@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_heads_hold_the_licon_count_of_their_width(sky130, tmp_path, w):
    layout, top = built(sky130, tmp_path, w, 2)
    poly = region(sky130, layout, top, "poly")
    resistor_poly = poly.interacting(region(sky130, layout, top, "polyres"))
    slots = flat_region(layout, top, sky130.layers["licon"]) & resistor_poly
    assert slots.count() == 2 * LICONS[w]
    for slot in slots.each():
        box = slot.bbox()
        assert (box.width(), box.height()) == (sky130.rule("licon.1b"), sky130.rule("licon.1c"))


@pytest.mark.parametrize("w, l", [(0.69, 10), (0.35, 2), (5.73, 0.51)])
def test_body_as_magic_reads_it(sky130, tmp_path, w, l):
    """Magic's xhrpoly, with its 80 nm term taken back, is the drawn W by L."""
    layout, top = built(sky130, tmp_path, w, l)
    rpm, polyres, poly, psdm, npc = (region(sky130, layout, top, name) for name in ("rpm", "polyres", "poly", "psdm", "npc"))
    term = (((rpm & poly) - polyres).sized(80) & poly).merged()
    body = (rpm & polyres & poly & psdm & npc) - term
    assert body.count() == 1
    w_nm, l_nm = sky130.nm(w), sky130.nm(l)
    assert body.bbox() == db.Box(0, 80, w_nm, l_nm - 80)
    assert polyres.bbox() == db.Box(0, 0, w_nm, l_nm)

    # heads long enough for Magic's extend rule (2.16 um from the body)
    for head in term.each():
        assert head.bbox().height() >= sky130.rule("licon.1c") + 2 * sky130.rule("li.5")

    # implant enclosures and the RPM width
    outline = poly.interacting(polyres).bbox()
    assert psdm.interacting(polyres).bbox() == outline.enlarged(sky130.rule("rpm.4"), sky130.rule("rpm.4"))
    assert npc.bbox() == outline.enlarged(sky130.rule("rpm.5"), sky130.rule("rpm.5"))
    rpm_box = rpm.bbox()
    assert rpm_box.width() >= sky130.rule("rpm.1a")
    assert rpm_box.left <= outline.left - sky130.rule("rpm.3") and rpm_box.bottom == outline.bottom - sky130.rule("rpm.3")


@pytest.mark.parametrize("w, l", [(0.35, 0.51), (0.69, 10), (5.73, 3.005)])
def test_everything_on_the_grid(sky130, tmp_path, w, l):
    layout, top = built(sky130, tmp_path, w, l)
    grid = sky130.grid
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, (layout.get_info(index), point)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            assert shape.text.x % grid == 0 and shape.text.y % grid == 0, shape.text


def test_ring_over_substrate(sky130, tmp_path):
    layout, top = built(sky130, tmp_path, 0.69, 10)
    tap = region(sky130, layout, top, "tap")
    assert tap.count() == 1 and tap.holes().count() == 1
    poly = region(sky130, layout, top, "poly")
    assert poly.inside(tap.holes()).count() == poly.count() == 1
    assert region(sky130, layout, top, "nwell").is_empty()
    assert poly.separation_check(tap, sky130.rule("poly.9")).is_empty()
    implants = region(sky130, layout, top, "psdm")
    assert implants.count() == 2
    assert implants.space_check(sky130.rule("psd.2")).is_empty()


# pins

def test_pins_are_labelled_on_metal(sky130, tmp_path):
    layout, top = built(sky130, tmp_path, 0.69, 10)
    assert sorted(pin_metals(sky130, layout, top, ["met1"])) == sorted(Resistor.ports)
    found = labels(layout, top, sky130.pin_layers["met1"][1])

    # p on the lower head, n on the upper one, b on the ring
    polyres = region(sky130, layout, top, "polyres").bbox()
    assert found["p"].y < polyres.bottom < polyres.top < found["n"].y
    b = found["b"]
    assert not (region(sky130, layout, top, "tap") & db.Region(db.Box(b.x - 1, b.y - 1, b.x + 1, b.y + 1))).is_empty()


# schematic

def test_netlist(sky130):
    text = netlist.resistor(sky130, 0.69, 10)
    assert text == ".subckt resistor p n b\nXR1 p n b sky130_fd_pr__res_high_po_0p69 l=10\n.ends resistor\n"
    assert "m=" not in text


def test_netlist_refuses_what_the_cell_refuses(sky130):
    with pytest.raises(ValueError, match="fixed widths"):
        netlist.resistor(sky130, 0.7, 10)
    with pytest.raises(ValueError, match="minimum"):
        netlist.resistor(sky130, 0.35, 0.5)


# simulation

TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}


def resistances(output):
    """Ohms at each temperature from the deck's echo lines, failing on anything missing."""
    value = echoed(output, [f"r_{name}" for name in TEMPERATURES])
    return {name: value[f"r_{name}"] for name in TEMPERATURES}


@pytest.mark.parametrize("output", ["", "r_cold = 5000\nr_room = 5100\n", "r_cold = 5000\nr_room = nan\nr_hot = 5200\n"])
def test_missing_or_garbled_simulation_output_fails(output):
    with pytest.raises(AssertionError):
        resistances(output)


def test_value_over_temperature(sky130, tmp_path):
    """The drawn W 0.69 um L 10 um resistor at tt, against a hand value from the card."""
    library = sky130_library()

    layout, top = built(sky130, tmp_path, 0.69, 10)
    body = region(sky130, layout, top, "polyres").bbox()
    w, l = body.width() / 1000, body.height() / 1000
    assert (w, l) == (0.69, 10)

    runs = "\n".join(f"option temp={temp}\nop\nlet r_{name} = v(p) / 1e-6\necho \"r_{name} = $&r_{name}\""
                     for name, temp in TEMPERATURES.items())
    deck = (f"Resistor over temperature\n.lib {library} tt\n{netlist.resistor(sky130, w, l)}"
            f"I1 0 p 1u\nXdut p 0 0 resistor\n.control\n{runs}\n.endc\n.end\n")
    output = ngspice(deck, tmp_path)
    value = resistances(output)
    print(f"resistor W {w} um L {l} um at tt: " + ", ".join(f"{name} {value[name]:.1f} ohm" for name in TEMPERATURES))
    assert value["cold"] < value["room"] < value["hot"]

    # Sheet resistance 325 ohm/sq is sw_sky130_fd_pr__res_high_po_rs in the kit's
    # combined/continuous/parameters_res_nom.spice. The card (continuous/models_resistors.spice)
    # puts one head in series, 345.8 ohm/sq (rhead_ps) over 1 um by W + 0.156 um.
    body_ohms = 325 * l / w
    head_ohms = 345.8 / (w + 0.156)
    hand = body_ohms + head_ohms
    assert abs(value["room"] / hand - 1) < 0.10, (value, hand)

    # The card gives the body alone tc1 = 0.514e-3 per K, so the whole rises a little less.
    slope = (value["hot"] - value["cold"]) / (125 + 40) / value["room"]
    hand_slope = 0.514e-3 * body_ohms / hand
    assert abs(slope / hand_slope - 1) < 0.25, (slope, hand_slope)
