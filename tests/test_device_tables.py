import importlib.machinery
import importlib.util
import math
import os
import types

import pytest

from conftest import echoed, ngspice, sg13g2_models, sky130_library
from onepair import Kit
from onepair.sizing import corners
from onepair.sizing.tables import COLUMNS, GRIDS, HEADER, Table, TableError, path, read_rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KITS = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}

loader = importlib.machinery.SourceFileLoader("device_tables", os.path.join(ROOT, "scripts", "device-tables"))
generator = importlib.util.module_from_spec(importlib.util.spec_from_loader("device_tables", loader))
loader.exec_module(generator)

MISMATCH_HEADER = ("device", "l_um", "w_um", "samples", "sigma_weak_mv", "gm_id_weak", "sigma_strong_mv", "gm_id_strong",
                   "a_vt_mv_um", "a_beta_pct_um")
PASSIVES_HEADER = ("corner", "resistor_ohms", "resistor_factor", "capacitor_ff", "capacitor_factor")

Q_OVER_K = 1.602176634e-19 / 1.380649e-23


@pytest.fixture(scope="module")
def tables():
    return {short: Table(short) for short in KITS}


def temperatures(short):
    return {corner["name"]: corner["temp"] for corner in corners.read(KITS[short])}


# direct simulation of one finger

# the inner instance's prefix, and its parameters for current, gm, gds, gmb and saturation voltage
OPERATING = {
    "sky130": ("m", ("id", "gm", "gds", "gmbs", "vdsat")),
    "sg13g2": ("n", ("ids", "gm", "gds", "gmb", "vdss")),
}
QUANTITIES = ("id", "gm", "gds", "gmb", "vdsat")


def model_lines(kit, process, folder):
    if kit.short_name == "sky130":
        return f".lib {sky130_library()} {process}"
    return sg13g2_models(folder, [("cornerMOSlv.lib", f"mos_{process}")])


def simulate(kit, corner_name, points, folder):
    """Every table column, per um of W, at each point (device, l_um, vsb, vgs, vds) of one corner.

    Each point is one finger with its own sources. The op gives the current and the model's
    own gm, gds, gmb and saturation voltage. Three AC runs, gate, drain and then bulk excited,
    give y11, y21, y12, y22 and the gate's current from the bulk, from the currents of the bias
    sources themselves.
    """
    corner = next(corner for corner in corners.read(kit.name) if corner["name"] == corner_name)
    grid = GRIDS[kit.short_name]
    width = grid["finger_um"]
    prefix, parameters = OPERATING[kit.short_name]
    frequency = grid["frequency_hz"]
    lines = ["Direct operating points of single fingers", model_lines(kit, corner["process"], folder),
             f".temp {corner['temp']:g}"]
    control = [".control", "set num_threads=1", "op"]
    gate_run, drain_run, bulk_run = [], [], []
    for index, (device, l_um, vsb, vgs, vds) in enumerate(points):
        sign = 1 if device.startswith("nmos") else -1
        lines += [f"Vg{index} g{index} 0 {sign * vgs:g}", f"Vd{index} d{index} 0 {sign * vds:g}",
                  f"Vb{index} b{index} 0 {-sign * vsb:g}",
                  f"X{index} d{index} g{index} 0 b{index} {kit.model(device)} w={kit.size(round(width * 1000))} "
                  f"l={kit.size(round(l_um * 1000))}"]
        inner = f"@{prefix}.x{index}.{prefix}{kit.model(device)}"
        for quantity, name in zip(QUANTITIES, parameters):
            control += [f"let {quantity}{index} = {inner}[{name}]", f'echo "{quantity}{index} = $&{quantity}{index}"']
        gate_run += [f"let y21r{index} = real(-i(vd{index}))", f"let y21i{index} = imag(-i(vd{index}))",
                     f"let y11i{index} = imag(-i(vg{index}))"]
        drain_run += [f"let y12i{index} = imag(-i(vg{index}))", f"let y22i{index} = imag(-i(vd{index}))"]
        bulk_run += [f"let y1bi{index} = imag(-i(vg{index}))"]
    control += [f"alter @vg{index}[acmag] = 1" for index in range(len(points))]
    control += [f"ac lin 1 {frequency:g} {frequency:g}"]
    control += [line for command in gate_run for line in (command, echo_line(command))]
    control += [f"alter @vg{index}[acmag] = 0" for index in range(len(points))]
    control += [f"alter @vd{index}[acmag] = 1" for index in range(len(points))]
    control += [f"ac lin 1 {frequency:g} {frequency:g}"]
    control += [line for command in drain_run for line in (command, echo_line(command))]
    control += [f"alter @vd{index}[acmag] = 0" for index in range(len(points))]
    control += [f"alter @vb{index}[acmag] = 1" for index in range(len(points))]
    control += [f"ac lin 1 {frequency:g} {frequency:g}"]
    control += [line for command in bulk_run for line in (command, echo_line(command))]
    output = ngspice("\n".join(lines + control + [".endc", ".end", ""]), folder)

    omega = 2 * math.pi * frequency
    results = []
    for index in range(len(points)):
        wanted = QUANTITIES + ("y21r", "y21i", "y11i", "y12i", "y22i", "y1bi")
        found = echoed(output, [f"{name}{index}" for name in wanted])
        value = {name: found[f"{name}{index}"] for name in wanted}
        results.append({
            "id_ua_um": abs(value["id"]) * 1e6 / width,
            "gm_us_um": value["gm"] * 1e6 / width,
            "gmb_us_um": value["gmb"] * 1e6 / width,
            "gds_us_um": value["gds"] * 1e6 / width,
            "vdsat_v": abs(value["vdsat"]),
            "cgg_ff_um": value["y11i"] / omega * 1e15 / width,
            "cgd_ff_um": -value["y12i"] / omega * 1e15 / width,
            "cgb_ff_um": -value["y1bi"] / omega * 1e15 / width,
            "cdd_ff_um": value["y22i"] / omega * 1e15 / width,
            "y21_deg": math.degrees(math.atan2(value["y21i"], value["y21r"])),
        })
    return results


def echo_line(command):
    name = command.split()[1]
    return f'echo "{name} = $&{name}"'


def row(table, device, corner, l_um, vsb, vgs, vds):
    return dict(zip(COLUMNS, table.data[(device, corner, l_um, vsb, vgs, vds)]))


def names(points):
    return [f"{short}-{point[0]}-{corner}" for short, corner, point in points]


# One point of each device, from saturation, the linear region and reverse bulk bias, each with
# VGS and VDS on both grids so that the swapped point can be read
ON_GRID = [
    ("sky130", "tt", ("nmos", 1.0, 0.25, 0.9, 0.45)),
    ("sky130", "tt", ("nmos_lvt", 0.7, 0.0, 0.6, 0.1)),
    ("sky130", "slow_cold", ("pmos", 2.0, 0.0, 1.2, 0.6)),
    ("sg13g2", "tt", ("nmos", 1.4, 0.3, 0.6, 1.0)),
    ("sg13g2", "fast_hot", ("pmos", 2.0, 0.0, 0.8, 0.3)),
]

# The op's gm, gds and gmb are the model's own derivatives, and the table's are read at the
# terminals. On the SKY130 cards the two differ by about 0.5 % (at 1 kHz as at 10 MHz), so
# those columns get 2 %. The rest come out of the same kind of run and get 1 %.
ON_GRID_TOLERANCE = {"id_ua_um": 0.01, "gm_us_um": 0.02, "gmb_us_um": 0.02, "gds_us_um": 0.02, "vdsat_v": 0.01,
                     "cgg_ff_um": 0.01, "cgd_ff_um": 0.01, "cgb_ff_um": 0.01, "cdd_ff_um": 0.01, "y21_deg": 0.01}


@pytest.mark.parametrize("short, corner, point", ON_GRID, ids=names(ON_GRID))
def test_table_point_against_a_direct_operating_point(tables, tmp_path, short, corner, point):
    kit = Kit(KITS[short])
    table = tables[short]
    device, l_um, vsb, vgs, vds = point
    direct = simulate(kit, corner, [point], tmp_path)[0]
    stored = row(table, device, corner, l_um, vsb, vgs, vds)
    looked_up = table.device(device, corner, l_um).at(vgs, vds, vsb)
    for name in COLUMNS:
        print(f"{short} {device} {corner} {name}: table {stored[name]:.6g}, ngspice {direct[name]:.6g}")
        floor = 1e-3 if name == "y21_deg" else 0
        assert stored[name] == pytest.approx(direct[name], rel=ON_GRID_TOLERANCE[name], abs=floor), name
        assert looked_up[name] == pytest.approx(stored[name], rel=1e-9, abs=1e-12), name

    # each sign as the table defines it, and a swap of VGS and VDS far outside the tolerance
    assert stored["gm_us_um"] > 0 and stored["gmb_us_um"] > 0 and stored["gds_us_um"] > 0
    assert stored["cgg_ff_um"] > 0 and stored["cgd_ff_um"] > 0 and stored["cdd_ff_um"] > 0
    assert stored["y21_deg"] < 0
    swapped = row(table, device, corner, l_um, vsb, vds, vgs)
    assert abs(swapped["id_ua_um"] / direct["id_ua_um"] - 1) > 10 * ON_GRID_TOLERANCE["id_ua_um"]


# Between grid points the reader interpolates the log of the current, and gm, gmb and gds as
# ratios to it, linearly. Each point below sits near the middle of a step of every axis, in
# saturation at an overdrive near 0.25 V. With VGS points 50 mV apart, the curvature of the
# log of the current leaves up to h^2 / (4 Vov^2), about 1 %, at mid-step. The step from
# L 1 to 1.4 um is 0.34 in log L, which leaves about 0.34^2 / 8, 1.4 %, in a column that goes
# as L or 1/L. So 5 % holds most columns. gds goes as about 1/(VDS - VDsat), read over a VDS
# step of 0.3 V (SKY130) or 0.2 V (SG13G2) at 0.5 V or 0.35 V above VDsat, which leaves
# h^2 / (4 (VDS - VDsat)^2), 8 to 9 %. The phase of y21 goes as L^2, which leaves
# (2 0.34)^2 / 8, 6 %, in log L. Those two get 12 %. Every tolerance is still far under a
# factor of 2, a swapped sign or a swap of VGS and VDS.
OFF_GRID = [
    ("sky130", "tt", ("nmos", 1.2, 0.0, 0.825, 0.75)),
    ("sg13g2", "tt", ("nmos", 1.2, 0.0, 0.675, 0.7)),
]
OFF_GRID_TOLERANCE = {name: 0.12 if name in ("gds_us_um", "y21_deg") else 0.05 for name in COLUMNS}


@pytest.mark.parametrize("short, corner, point", OFF_GRID, ids=names(OFF_GRID))
def test_interpolated_point_against_a_direct_operating_point(tables, tmp_path, short, corner, point):
    kit = Kit(KITS[short])
    table = tables[short]
    grid = GRIDS[short]
    device, l_um, vsb, vgs, vds = point
    lengths = grid["devices"][device]["l"]
    assert l_um not in lengths and vgs not in grid["vgs"] and vds not in grid["vds"]
    assert lengths[0] < l_um < lengths[-1]
    assert grid["vgs"][0] < vgs < grid["vgs"][-1] and grid["vds"][0] < vds < grid["vds"][-1]
    direct = simulate(kit, corner, [point], tmp_path)[0]
    looked_up = table.device(device, corner, l_um).at(vgs, vds, vsb)
    for name in COLUMNS:
        print(f"{short} {device} {corner} {name}: interpolated {looked_up[name]:.6g}, ngspice {direct[name]:.6g}")
        assert looked_up[name] == pytest.approx(direct[name], rel=OFF_GRID_TOLERANCE[name]), name
    swapped = table.device(device, corner, l_um).at(vds, vgs, vsb)
    assert abs(swapped["id_ua_um"] / direct["id_ua_um"] - 1) > 2 * OFF_GRID_TOLERANCE["id_ua_um"]


# rows of the generator's AC runs

def test_ac_row_is_read_at_its_frequency():
    assert generator.values_of("1 2 3 1 4 5", 3, 2, "ac", 1.0) == [complex(2, 3), complex(4, 5)]


@pytest.mark.parametrize("line, message", [("1e7 2 3 1e7 4 5", r"ac row is at 1e\+07 Hz, not 1 Hz"),
                                           ("1 2 3 1 4", "ac row has 5 numbers, not 6")])
def test_ac_row_at_another_frequency_or_short_fails(line, message):
    with pytest.raises(generator.SweepError, match=message):
        generator.values_of(line, 3, 2, "ac", 1.0)


# gm/ID against q/(kT)

def above_thermal_limit(table, temperatures):
    """Points whose gm/ID is above q/(kT) at their corner's temperature, each with its ratio to that limit."""
    gm, current = COLUMNS.index("gm_us_um"), COLUMNS.index("id_ua_um")
    found = []
    for key, values in table.data.items():
        corner = key[1]
        if corner not in temperatures:
            raise ValueError(f"no temperature is known for corner {corner!r}")
        limit = Q_OVER_K / (temperatures[corner] + 273.15)
        ratio = values[gm] / values[current] / limit
        if ratio > 1:
            found.append((key, ratio))
    return found


@pytest.mark.parametrize("short", KITS)
def test_gm_id_is_never_above_the_thermal_limit(tables, short):
    table = tables[short]
    found = above_thermal_limit(table, temperatures(short))
    worst = sorted(found, key=lambda item: -item[1])[:5]
    print(f"{short}: {len(found)} points above q/(kT), the worst {worst}")
    assert not found


def tt_copy(tmp_path, short, edit=lambda fields: fields):
    """The tt rows of a kit's table, each passed through `edit`, in a table of their own."""
    with open(path(short)) as stream:
        lines = stream.read().splitlines()
    rows = [",".join(edit(line.split(","))) for line in lines[2:] if line.split(",")[1] == "tt"]
    copy = tmp_path / f"{short}_tt.csv"
    copy.write_text("\n".join(lines[:2] + rows) + "\n")
    return copy


@pytest.mark.parametrize("short", KITS)
def test_thermal_limit_catches_a_doubled_gm(tmp_path, short):
    gm = HEADER.index("gm_us_um")

    def doubled(fields):
        fields[gm] = f"{2 * float(fields[gm]):.6g}"
        return fields

    table = Table(short, tt_copy(tmp_path, short, doubled))
    assert table.corners == ["tt"]
    found = above_thermal_limit(table, temperatures(short))
    print(f"{short} with gm doubled: {len(found)} points above q/(kT)")
    assert found


def one_point(corner, gm_id):
    key = ("nmos", corner, 1.0, 0.0, 0.3, 0.6)
    values = [1.0, gm_id] + [1.0] * (len(COLUMNS) - 2)
    return types.SimpleNamespace(data={key: values}), key


@pytest.mark.parametrize("fraction, caught", [(1.001, True), (0.999, False)])
def test_thermal_limit_just_either_side(fraction, caught):
    table, key = one_point("tt", fraction * Q_OVER_K / 300.15)
    found = above_thermal_limit(table, {"tt": 27.0})
    assert [item[0] for item in found] == ([key] if caught else [])


def test_thermal_limit_is_taken_at_each_corners_temperature():
    """40 /V is under q/(kT) at -40 C (49.8 /V) and above it at 125 C (29.1 /V), in either order of the corners."""
    cold, cold_key = one_point("slow_cold", 40.0)
    hot, hot_key = one_point("fast_hot", 40.0)
    both = types.SimpleNamespace(data={**cold.data, **hot.data})
    reversed_order = types.SimpleNamespace(data={**hot.data, **cold.data})
    limits = {"slow_cold": -40.0, "fast_hot": 125.0}
    assert [item[0] for item in above_thermal_limit(both, limits)] == [hot_key]
    assert [item[0] for item in above_thermal_limit(reversed_order, limits)] == [hot_key]


def test_thermal_limit_without_a_corners_temperature_fails():
    table, _ = one_point("fast", 30.0)
    with pytest.raises(ValueError, match="no temperature is known for corner 'fast'"):
        above_thermal_limit(table, {"tt": 27.0})


# the reader on doctored copies

def small_copy(tmp_path, edit_lines):
    """The first lines of the sg13g2 table, passed through `edit_lines`."""
    with open(path("sg13g2")) as stream:
        lines = [next(stream).rstrip("\n") for _ in range(8)]
    copy = tmp_path / "small.csv"
    copy.write_text("\n".join(edit_lines(lines)) + "\n")
    return copy


def field_replaced(line, column, text):
    fields = line.split(",")
    fields[HEADER.index(column)] = text
    return ",".join(fields)


def test_reader_takes_the_tt_copy_as_it_is(tmp_path):
    table = Table("sg13g2", tt_copy(tmp_path, "sg13g2"))
    assert table.corners == ["tt"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"none.csv cannot be read: No such file or directory; run `make tables`"):
        Table("sg13g2", tmp_path / "none.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "does not begin with its generator's line"),
    (lambda lines: [lines[0], lines[1].replace("vgs_v,vds_v", "vds_v,vgs_v")] + lines[2:],
     r"has the columns \[.*'vds_v', 'vgs_v'.*\], not \[.*'vgs_v', 'vds_v'"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "line 3 has 15 fields, not 16"),
    (lambda lines: lines[:3] + [field_replaced(lines[3], "gm_us_um", "0.0x4")] + lines[4:],
     "gm_us_um reads '0.0x4', which is not a number"),
    (lambda lines: lines[:3] + [field_replaced(lines[3], "vds_v", "nan")] + lines[4:], "vds_v reads 'nan', which is not finite"),
    (lambda lines: lines[:3] + [field_replaced(lines[3], "device", "nokit_nmos")] + lines[4:], "unknown device 'nokit_nmos'"),
    (lambda lines: lines[:4] + [lines[3]] + lines[4:], r"the point \('nmos', 'tt', .*\) is listed twice"),
    (lambda lines: lines[:2], "holds no rows"),
], ids=["first_line", "columns", "field_missing", "not_a_number", "not_finite", "unknown_device", "duplicated", "no_rows"])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(TableError, match=message):
        Table("sg13g2", small_copy(tmp_path, edit))


def test_missing_point_fails(tmp_path):
    copy = tt_copy(tmp_path, "sg13g2")
    lines = copy.read_text().splitlines()
    del lines[100]
    copy.write_text("\n".join(lines) + "\n")
    grid = GRIDS["sg13g2"]
    count = len(grid["devices"]["nmos"]["l"]) * len(grid["devices"]["nmos"]["vsb"]) * len(grid["vgs"]) * len(grid["vds"])
    with pytest.raises(TableError, match=f"nmos at tt has {count - 1} points, not {count}"):
        Table("sg13g2", copy)


def test_point_off_the_grid_fails(tmp_path):
    """A point moved off the grid leaves the count whole, so the reader must see that its VGS is not on the grid."""
    copy = tt_copy(tmp_path, "sg13g2")
    lines = copy.read_text().splitlines()
    assert lines[100].split(",")[HEADER.index("vgs_v")] != "0.525"
    lines[100] = field_replaced(lines[100], "vgs_v", "0.525")
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="vgs_v 0.525 of line 101 is not on the grid"):
        Table("sg13g2", copy)


# lookups outside the table

@pytest.mark.parametrize("short, device, l_um", [("sky130", "nmos", 0.4999), ("sky130", "nmos", 4.0001),
                                                 ("sg13g2", "pmos", 0.1299), ("sg13g2", "pmos", 10.0001)])
def test_length_outside_the_table_fails(tables, short, device, l_um):
    with pytest.raises(TableError, match=f"L {l_um:g} um of {device} is outside the table's"):
        tables[short].device(device, "tt", l_um)


@pytest.mark.parametrize("short, device, l_um", [("sky130", "nmos", 0.5), ("sky130", "nmos", 4.0),
                                                 ("sg13g2", "pmos", 0.13), ("sg13g2", "pmos", 10.0)])
def test_length_at_the_table_edges_is_read(tables, short, device, l_um):
    assert tables[short].device(device, "tt", l_um).current(0.6, 0.6) > 0


def test_unknown_corner_fails(tables):
    with pytest.raises(TableError, match="no nmos at corner 'nokit'"):
        tables["sg13g2"].device("nmos", "nokit", 1.0)


@pytest.mark.parametrize("short, device", [("sky130", "nmos"), ("sg13g2", "pmos")])
def test_vgs_for_a_current_outside_the_table_fails(tables, short, device):
    finger = tables[short].device(device, "tt", 1.0)
    vgs = GRIDS[short]["vgs"]
    low, high = finger.current(vgs[0], 0.6), finger.current(vgs[-1], 0.6)
    assert finger.vgs_for(low * 1.01, vds=0.6) == pytest.approx(vgs[0], abs=0.01)
    assert finger.vgs_for(high * 0.99, vds=0.6) == pytest.approx(vgs[-1], abs=0.01)
    for current in (low * 0.99, high * 1.01, 0.0):
        with pytest.raises(TableError, match="outside the table's VGS|has no VGS"):
            finger.vgs_for(current, vds=0.6)


# mismatch table

def pelgrom_misses(rows, tolerance=0.15):
    """(device, level, ratio) where sigma of VGS does not fall as 1/sqrt(L) from the shortest to the longest L
    within the tolerance. The ratio is the fall found over the fall expected."""
    by_device = {}
    for fields in rows:
        by_device.setdefault(fields[0], []).append(fields)
    misses = []
    for device, device_rows in by_device.items():
        if len(device_rows) < 2:
            raise ValueError(f"{device} has {len(device_rows)} length in the mismatch table, where two are needed")
        shortest = min(device_rows, key=lambda fields: float(fields[1]))
        longest = max(device_rows, key=lambda fields: float(fields[1]))
        expected = math.sqrt(float(longest[1]) / float(shortest[1]))
        for level, column in (("weak", 4), ("strong", 6)):
            ratio = float(shortest[column]) / float(longest[column]) / expected
            if abs(ratio - 1) > tolerance:
                misses.append((device, level, ratio))
    return misses


@pytest.mark.parametrize("short", KITS)
def test_mismatch_falls_as_one_over_root_l(short):
    rows = read_rows(path(short, "mismatch"), MISMATCH_HEADER)
    settings = generator.MISMATCH[short]
    assert [(fields[0], float(fields[1])) for fields in rows] == \
        [(device, l_um) for device, lengths in settings["l"].items() for l_um in lengths]
    assert all(int(fields[3]) == settings["samples"] for fields in rows)
    for fields in rows:
        print(f"{short} {fields[0]} L {fields[1]}: sigma {fields[4]} mV weak, {fields[6]} mV strong, A_VT {fields[8]} mV um")
    assert pelgrom_misses(rows) == []


def mismatch_rows(short_sigma, long_sigma, order=1):
    rows = [["nmos", "1", "5", "200", f"{short_sigma}", "30", f"{short_sigma}", "5", "0", "0"],
            ["nmos", "4", "5", "200", f"{long_sigma}", "30", f"{long_sigma}", "5", "0", "0"]]
    return rows[::order]


@pytest.mark.parametrize("ratio, missed", [(1.16, True), (1.14, False), (0.86, False), (0.84, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_pelgrom_check_just_either_side(ratio, missed, order):
    # L 1 and 4 um: sigma must halve
    misses = pelgrom_misses(mismatch_rows(2.0 * ratio, 1.0, order))
    assert [(device, level) for device, level, _ in misses] == ([("nmos", "weak"), ("nmos", "strong")] if missed else [])


def test_pelgrom_check_with_one_length_fails():
    with pytest.raises(ValueError, match="nmos has 1 length"):
        pelgrom_misses(mismatch_rows(2.0, 1.0)[:1])


# passives table

def passive_misses(rows):
    """Corners where the resistor and capacitor factors miss: within 3 % and 1 % of 1 at tt, both above 1 at
    the slow corners, both below 1 at the fast ones."""
    found = {fields[0]: (float(fields[2]), float(fields[4])) for fields in rows}
    if "tt" not in found:
        raise ValueError("the passives table has no tt row")
    misses = []
    for corner, (resistor, capacitor) in found.items():
        if corner == "tt":
            good = abs(resistor - 1) <= 0.03 and abs(capacitor - 1) <= 0.01
        elif corner.startswith("slow"):
            good = resistor > 1 and capacitor > 1
        elif corner.startswith("fast"):
            good = resistor < 1 and capacitor < 1
        else:
            raise ValueError(f"corner {corner} is neither tt, slow nor fast")
        if not good:
            misses.append(corner)
    return misses


@pytest.mark.parametrize("short", KITS)
def test_passive_factors(short):
    rows = read_rows(path(short, "passives"), PASSIVES_HEADER)
    assert [fields[0] for fields in rows] == [corner["name"] for corner in corners.read(KITS[short])]
    for fields in rows:
        print(f"{short} {fields[0]}: resistor factor {fields[2]}, capacitor factor {fields[4]}")
    assert passive_misses(rows) == []


@pytest.mark.parametrize("corner, resistor, capacitor, missed", [
    ("tt", 1.031, 1.0, True), ("tt", 1.029, 1.0, False), ("tt", 0.969, 1.0, True), ("tt", 0.971, 1.0, False),
    ("tt", 1.0, 1.011, True), ("tt", 1.0, 0.989, True), ("tt", 1.0, 1.009, False),
    ("slow", 1.0, 1.1, True), ("slow", 1.1, 1.0, True), ("slow", 1.001, 1.001, False),
    ("fast", 1.0, 0.9, True), ("fast", 0.9, 1.0, True), ("fast", 0.999, 0.999, False),
])
def test_passives_check_just_either_side(corner, resistor, capacitor, missed):
    rows = [["tt", "0", "1.0", "0", "1.0"], [corner, "0", f"{resistor}", "0", f"{capacitor}"]]
    assert passive_misses(rows) == ([corner] if missed else [])


def test_passives_check_without_tt_fails():
    with pytest.raises(ValueError, match="no tt row"):
        passive_misses([["slow", "0", "1.1", "0", "1.1"]])
