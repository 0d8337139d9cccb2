import importlib.machinery
import importlib.util
import os
import re
import subprocess
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks import bias
from onepair.blocks.bias import Bias, TableError, read_table, resistor_length

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KITS = ["sky130", "ihp-sg13g2"]


def table(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return str(path)


# one segment spans 4 to 8 uA and two segments 2 to 5 uA, so the counts overlap from 4 to 5 uA
TWO_COUNTS = "# a made-up table\nsegments,l_um,i_ua,r_ohm\n1,10,8,1000\n1,15,5.5,1500\n1,20,4,2000\n2,16,5,1800\n2,40,2,4200\n"
# one segment spans 4 to 8 uA and two segments 2 to 3.5 uA, so 3.5 to 4 uA falls between them
GAP = "segments,l_um,i_ua,r_ohm\n1,10,8,1000\n1,20,4,2000\n2,24,3.5,2600\n2,40,2,4200\n"


# resistor table

def test_length_between_rows_is_linear_in_one_over_current(sky130, tmp_path):
    path = table(tmp_path, TWO_COUNTS)
    assert resistor_length(sky130, 8, path) == (1, pytest.approx(10))
    assert resistor_length(sky130, 4, path) == (1, pytest.approx(20))
    # 1/4.4 lies two thirds of the way from 1/5.5 to 1/4, and two segments would span it too
    assert resistor_length(sky130, 4.4, path) == (1, pytest.approx(15 + 5 * 2 / 3))
    # 1/2.5 lies two thirds of the way from 1/5 to 1/2, so 16 + (40 - 16) * 2 / 3
    assert resistor_length(sky130, 2.5, path) == (2, pytest.approx(32))
    assert resistor_length(sky130, 2, path) == (2, pytest.approx(40))


@pytest.mark.parametrize("current, count", [(8, 1), (4.5, 1), (4, 1), (3.995, 2), (5, 1), (2, 2)])
def test_fewest_segments_that_span_the_current_are_taken(sky130, tmp_path, current, count):
    assert resistor_length(sky130, current, table(tmp_path, TWO_COUNTS))[0] == count


def test_order_of_the_counts_in_the_file_does_not_change_the_choice(sky130, tmp_path):
    header, *rows = TWO_COUNTS.splitlines()[1:]
    backwards = "\n".join([header] + [row for row in rows if row.startswith("2,")]
                          + [row for row in rows if row.startswith("1,")]) + "\n"
    for current in (7, 4.5, 4, 3.9, 2.5):
        assert resistor_length(sky130, current, table(tmp_path, backwards)) == \
            resistor_length(sky130, current, table(tmp_path, TWO_COUNTS))


@pytest.mark.parametrize("text, current", [(TWO_COUNTS, 1.995), (TWO_COUNTS, 8.005), (GAP, 1.995), (GAP, 8.005)])
def test_current_just_outside_the_table_is_refused(sky130, tmp_path, text, current):
    with pytest.raises(TableError, match="outside the 2 to 8 uA of the resistor table"):
        resistor_length(sky130, current, table(tmp_path, text))


@pytest.mark.parametrize("current", [3.995, 3.75, 3.505])
def test_current_between_the_counts_is_refused(sky130, tmp_path, current):
    with pytest.raises(TableError, match="falls between the segment counts"):
        resistor_length(sky130, current, table(tmp_path, GAP))


@pytest.mark.parametrize("current, count", [(4, 1), (3.5, 2)])
def test_ends_of_a_gap_are_taken(sky130, tmp_path, current, count):
    assert resistor_length(sky130, current, table(tmp_path, GAP))[0] == count


HEADER = "segments,l_um,i_ua,r_ohm\n"


@pytest.mark.parametrize("text, message", [
    ("", "no header line"),
    ("l_um,i_ua,r_ohm\n10,8,1000\n40,2,4000\n", "no header line"),
    (HEADER, "no rows"),
    (HEADER + "1,10,8,1000\n", "fewer than two rows of 1 segment$"),
    (HEADER + "1,10,8,1000\n1,20,4,2000\n2,40,2,4200\n", "fewer than two rows of 2 segments"),
    (HEADER + "1,10,8,1000\n1,20,two,2000\n", "row 3"),
    (HEADER + "1,10,8,1000\n1,20,4\n", "row 3"),
    (HEADER + "1,10,8,1000\n1,20,4,2000,1\n", "row 3"),
    (HEADER + "1,10,8,1000\n1,20,-4,2000\n", "row 3"),
    (HEADER + "1,10,8,1000\n1,20,nan,2000\n", "row 3"),
    (HEADER + "1,10,8,1000\n1.5,20,4,2000\n", "row 3"),
    (HEADER + "1,10,8,1000\n0,20,4,2000\n", "row 3"),
    (HEADER + "1,10,8,1000\n1,20.001,4,2000\n", "row 3 puts 20.001 um in 1 segment of at most 20 um"),
    (HEADER + "2,16,5,1800\n2,40.001,2,4200\n", "row 3 puts 40.001 um in 2 segments of at most 20 um"),
    (HEADER + "1,10,4,1000\n1,20,8,2000\n", "must fall .* between 10 and 20 um of 1 segment$"),
    (HEADER + "1,20,4,2000\n1,10,8,1000\n", "must fall .* between 20 and 10 um of 1 segment$"),
    (HEADER + "1,10,8,1000\n1,10,4,1000\n", "must fall"),
    (HEADER + "1,10,8,1000\n1,20,4,2000\n2,40,2,4200\n2,16,5,1800\n", "must fall .* of 2 segments"),
])
def test_garbled_table_fails_with_one_line(sky130, tmp_path, text, message):
    with pytest.raises(TableError, match=message) as error:
        read_table(table(tmp_path, text))
    assert "\n" not in str(error.value)


def test_missing_table_fails_with_one_line(sky130, tmp_path):
    with pytest.raises(TableError, match="cannot be read") as error:
        resistor_length(sky130, 4, str(tmp_path / "none.csv"))
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("kit", KITS)
def test_committed_table_names_its_generator_and_spans_the_range(kit):
    path = bias.table_path(Kit(kit))
    with open(path) as stream:
        assert stream.readline().startswith("# Generated by scripts/bias-resistor-table at commit ")
    counts = read_table(path)
    low, high = bias.CURRENT_RANGE_UA
    assert list(counts) == list(range(1, len(counts) + 1))
    assert counts[len(counts)][-1][1] < low and counts[1][0][1] > high

    # every count reaches 20 um a segment and overlaps the count before it
    for count, rows in counts.items():
        assert rows[-1][0] == count * bias.SEGMENT_MAX_UM
        if count > 1:
            assert rows[0][0] < (count - 1) * bias.SEGMENT_MAX_UM
            assert rows[0][1] > counts[count - 1][-1][1]


@pytest.mark.parametrize("kit", KITS)
def test_current_just_below_the_one_segment_rows_is_drawn_in_two(kit):
    kit = Kit(kit)
    lowest = read_table(bias.table_path(kit))[1][-1][1]
    assert Bias(kit, lowest).resistor == [bias.SEGMENT_MAX_UM]
    below = Bias(kit, lowest * 0.999)
    assert len(below.resistor) == 2
    assert below.resistor_um() < bias.SEGMENT_MAX_UM


# builder inputs

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("current", [1.995, 20.005, 0, -4, float("nan")])
def test_current_outside_2_to_20_ua_is_refused(kit, current):
    with pytest.raises(ValueError, match="bias current"):
        Bias(Kit(kit), i_ua=current)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("current", [2, 20])
def test_ends_of_the_range_are_taken(kit, current):
    assert Bias(Kit(kit), i_ua=current).resistor_um() > 0


def test_rhigh_is_refused(sg13g2):
    with pytest.raises(ValueError, match="rhigh is refused"):
        Bias(sg13g2, 4, resistor="rhigh")
    assert Bias(sg13g2, 4, resistor="rppd").resistor_type == "rppd"


def test_resistor_is_split_into_its_count_of_equal_segments(sky130):
    assert bias.segments(sky130, 20, 1) == [20]
    assert bias.segments(sky130, 20.01, 2) == [10.005, 10.005]
    assert bias.segments(sky130, 16, 2) == [8, 8]
    assert bias.segments(sky130, 45, 3) == [15, 15, 15]
    assert bias.segments(sky130, 45, 4) == [11.25] * 4


@pytest.mark.parametrize("length, count", [(20.01, 1), (40.01, 2), (10, 0)])
def test_segment_over_20_um_is_refused(sky130, length, count):
    with pytest.raises(ValueError, match="does not fit"):
        bias.segments(sky130, length, count)


# schematic

@pytest.mark.parametrize("kit, ports", [("sky130", "vdd vss out"), ("ihp-sg13g2", "vdd vss out cas")])
def test_schematic(kit, ports):
    reference = Bias(Kit(kit), 4)
    text = netlist.bias(reference)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[0] == f".subckt bias {ports}"
    assert "m=" not in text
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    startup = [line for line in lines if line.split()[2] == "su"]
    assert len(startup) == 1
    w, l = bias.SIZES[Kit(kit).short_name]["startup"]
    assert w / l <= 1 and l >= 1


def test_cascode_diode_takes_its_size(sg13g2):
    text = netlist.bias(Bias(sg13g2, 4, cascode_w=0.5, cascode_l=2))
    assert "Xcascode_M1 cas cas vss vss sg13_lv_nmos w=0.5u l=2u" in text.splitlines()


def test_sky130_has_no_cascode_leg(sky130):
    assert not any(part.name == "cascode" for part in Bias(sky130, 4).parts)


@pytest.mark.parametrize("size", [{"cascode_w": 3}, {"cascode_l": 2}])
def test_cascode_size_is_refused_on_a_kit_without_the_leg(sky130, size):
    with pytest.raises(ValueError, match="no cascode leg"):
        Bias(sky130, 4, **size)


def test_cascode_diode_defaults_on_sg13g2(sg13g2):
    assert "Xcascode_M1 cas cas vss vss sg13_lv_nmos w=0.3u l=3.5u" in netlist.bias(Bias(sg13g2, 4)).splitlines()


# command line

def run(arguments, cwd):
    return subprocess.run([sys.executable, "-m", "onepair", *arguments], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "sky130", "--i", "1.9"], "outside 2 to 20 uA"),
    (["--kit", "sky130", "--i", "20.1"], "outside 2 to 20 uA"),
    (["--kit", "ihp-sg13g2", "--i", "-4"], "outside 2 to 20 uA"),
    (["--kit", "sky130", "--i", "four"], "--i"),
    (["--kit", "nokit", "--i", "4"], "unknown kit 'nokit'"),
    (["--kit", "ihp-sg13g2", "--i", "4", "--resistor", "rhigh"], "rhigh is refused"),
    (["--kit", "sky130", "--i", "4", "--resistor", "rppd"], "not drawn for the bias reference on sky130"),
    (["--kit", "sky130", "--i", "4", "--cascode-w", "3"], "--cascode-w: the bias reference on sky130 has no cascode leg"),
    (["--kit", "sky130", "--i", "4", "--cascode-l", "2"], "--cascode-l: the bias reference on sky130 has no cascode leg"),
])
def test_bad_bias_input_exits_2_with_one_line_and_no_file(tmp_path, arguments, message):
    result = run(["bias", *arguments, "-o", str(tmp_path / "bias.gds")], tmp_path)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert os.listdir(tmp_path) == []


# R21: the table's length gives the wanted current, and the bench agrees with V over R. The table
# comes from the extracted cell, whose wiring adds up to about 1 % to R, and this runs the schematic.

def hand_resistance(kit, part):
    """Ohms of one segment from the sheet and contact values of the kit's cards at the typical corner."""
    w, l = part.parameters["w"], part.parameters["l"]
    return kit.resistor_ohms(round(w * 1000), round(l * 1000))


def table_resistance(kit, reference):
    """R of the table at the built length, from the rows of the drawn segment count."""
    rows = read_table(bias.table_path(kit))[len(reference.resistor)]
    length = reference.resistor_um()
    for (l_short, _, r_short), (l_long, _, r_long) in zip(rows, rows[1:]):
        if l_short <= length <= l_long:
            return r_short + (length - l_short) / (l_long - l_short) * (r_long - r_short)
    raise AssertionError(f"{length:g} um is outside the rows of {len(reference.resistor)} segments")


def generator():
    loader = importlib.machinery.SourceFileLoader("bias_resistor_table", os.path.join(ROOT, "scripts", "bias-resistor-table"))
    specification = importlib.util.spec_from_loader("bias_resistor_table", loader)
    module = importlib.util.module_from_spec(specification)
    loader.exec_module(module)
    return module


@pytest.mark.parametrize("kit", KITS)
def test_table_length_gives_the_wanted_current(kit, tmp_path):
    kit = Kit(kit)
    reference = Bias(kit, 4)
    (tmp_path / "schematic.spice").write_text(netlist.bias(reference))
    command = [sys.executable, os.path.join(ROOT, "benches/bias_bench.py"), "ref", "--kit", kit.name, "--design-ua", "4"]
    result = spice.command_bench(kit, command, str(tmp_path / "schematic.spice"), str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    print(f"{kit.name}: {figures}")
    assert abs(figures["iref_dev_pct"]) < 2
    assert figures["iref_ua"] == pytest.approx(4, rel=0.02)

    # The current through R is V over R, by the table's value and by the card's sheet and head values.
    r_table = table_resistance(kit, reference)
    r_hand = sum(hand_resistance(kit, part) for part in reference.parts if part.kind == "resistor")
    assert r_table == pytest.approx(r_hand, rel=0.05)
    through_r = figures["v_r_mv"] / 1000 / r_table * 1e6
    assert through_r == pytest.approx(figures["iref_ua"], rel=0.05)


@pytest.mark.parametrize("kit", KITS)
def test_extracted_resistor_against_the_table(kit):
    """Magic's resistor lengths in the extracted cell give, through the card's sheet and head values, the table's R at the built length (R21)."""
    kit = Kit(kit)
    reference = Bias(kit, 4)
    folder = os.path.join(ROOT, "build", "test_bias_extract", kit.short_name)
    generator().extract(kit.name, len(reference.resistor), reference.resistor_um(), folder)
    with open(os.path.join(folder, "extracted.spice")) as stream:
        lines = [line for line in stream if " rppd " in line or "res_high_po" in line]
    assert len(lines) == len(reference.resistor)

    extracted = []
    for line in lines:
        values = dict(re.findall(r"\b([wl])=([0-9.]+)u?\b", line))
        # the SKY130 card's name carries its width, so Magic writes no w
        w = float(values.get("w", reference.sizes["resistor_w"]))
        extracted.append(bias.Part("segment", "resistor", {"w": w, "l": float(values["l"])}, {}))
    r_extracted = sum(hand_resistance(kit, part) for part in extracted)
    r_table = table_resistance(kit, reference)
    length = reference.resistor_um()
    print(f"{kit.name}: {len(lines)} segments, extracted {sum(part.parameters['l'] for part in extracted):.3f} um, "
          f"drawn {length:.3f} um, hand {r_extracted:.0f} ohm, table {r_table:.0f} ohm")
    assert sum(part.parameters["l"] for part in extracted) == pytest.approx(length, rel=0.01)
    assert r_extracted == pytest.approx(r_table, rel=0.05)


# R30: each segment adds its contact heads, so R jumps where the count changes. The design current
# holds on the extracted cell between the table's rows, a little past a change of count.

@pytest.mark.parametrize("kit, current, count", [("sky130", 7.1, 2), ("sky130", 2.9, 3), ("ihp-sg13g2", 8.7, 2),
                                                 ("ihp-sg13g2", 3.6, 3)])
def test_design_current_between_table_points_after_extraction(kit, current, count):
    kit = Kit(kit)
    reference = Bias(kit, current)
    shortest = (count - 1) * bias.SEGMENT_MAX_UM
    assert len(reference.resistor) == count
    assert shortest < reference.resistor_um() < shortest + 2
    assert all(abs(i_ua / current - 1) > 0.01 for _, i_ua, _ in read_table(bias.table_path(kit))[count])

    folder = os.path.join(ROOT, "build", "test_bias_between", f"{kit.short_name}_{current:g}ua")
    generator().extract(kit.name, count, reference.resistor_um(), folder)
    with open(os.path.join(folder, "bias.spice")) as stream:
        assert netlist.bias(reference) in stream.read()
    command = [sys.executable, os.path.join(ROOT, "benches/bias_bench.py"), "ref", "--kit", kit.name,
               "--design-ua", f"{current:g}"]
    result = spice.command_bench(kit, command, os.path.join(folder, "extracted.spice"), folder)
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    print(f"{kit.name} at {current:g} uA: {count} segments of {reference.resistor[0]:g} um, "
          f"iref {figures['iref_ua']:.4g} uA, iref_dev_pct {figures['iref_dev_pct']:+.2f}")
    assert abs(figures["iref_dev_pct"]) < 1
