"""Unit MIM capacitors in a common-centroid array, with a ring of dummies and matched top-plate wiring."""

import math

import klayout.db as db

from ..cell import Cell
from ..route import Router, Track
from . import patterns

DUMMY = "."


def swapped(row):
    return row.translate(str.maketrans("AB", "BA"))


def array_shape(total, column_multiple=1):
    """An even row count and a column count for `total` units, as square as possible, fewer rows on a tie."""
    shapes = []
    for rows in range(2, total + 1, 2):
        if total % rows == 0 and (total // rows) % column_multiple == 0:
            shapes.append((abs(total // rows - rows), rows))
    _, rows = min(shapes)
    return rows, total // rows


def unit_side(kit, unit_ff):
    """Side in nm, a multiple of twice the grid, of the square MIM whose model capacitance comes nearest to `unit_ff`."""
    # The wiring meets each plate at its centre, which lands on a half grid step
    # when the side is an odd number of steps, so the side moves in pairs of steps.
    step = 2 * kit.grid
    rule, minimum = kit.mim_smallest_square()
    minimum = -(-minimum // step) * step
    smallest = kit.mim_capacitance(minimum, minimum)
    if unit_ff < smallest:
        raise ValueError(f"unit {unit_ff:g} fF is under the {smallest:.3g} fF of the smallest MIM with its centre on the grid "
                         f"({minimum / 1000:g} um square, {rule})")
    largest = kit.mim_maximum()
    if largest:
        rule, area = largest
        side = math.isqrt(area) // step * step
        biggest = kit.mim_capacitance(side, side)
        if unit_ff > biggest:
            raise ValueError(f"unit {unit_ff:g} fF is over the {biggest:.4g} fF of the largest MIM ({side / 1000:g} um square, {rule})")
    low, high = minimum // step, minimum // step
    while kit.mim_capacitance(high * step, high * step) < unit_ff:
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if kit.mim_capacitance(middle * step, middle * step) < unit_ff:
            low = middle
        else:
            high = middle
    side = min((low * step, high * step), key=lambda size: abs(kit.mim_capacitance(size, size) - unit_ff))
    error = kit.mim_capacitance(side, side) / unit_ff - 1
    if abs(error) > 0.01:
        raise ValueError(f"unit {unit_ff:g} fF cannot be met within 1% by a side in {step} nm steps")
    return side


def tie(landing, plate, overlap):
    """Metal from a via landing beside a plate into the plate."""
    if landing.top <= plate.bottom:
        return db.Box(landing.left, landing.bottom, landing.right, plate.bottom + overlap)
    if landing.bottom >= plate.top:
        return db.Box(landing.left, plate.top - overlap, landing.right, landing.top)
    if landing.right <= plate.left:
        return db.Box(landing.left, landing.bottom, plate.left + overlap, landing.top)
    return db.Box(plate.right - overlap, landing.bottom, landing.right, landing.top)


class CapArray:
    """MIM units of `unit` fF, `groups` of them for each top plate (4:4, or 2:4:2), and `dummies` rings of dummy units.

    Two groups are cross-coupled over an even number of rows, group A wired from a bus below the
    array and group B from a bus above it, each unit through a finger on its own side of the
    column gap. With equal counts that are a multiple of four the pattern (ABBA/BAAB) maps A onto
    B under a half turn, and so does the wiring. Three or more groups share one mirror-symmetric
    row with nested tracks below it.
    """

    def __init__(self, kit, unit=100, groups=(4, 4), dummies=1, name="caparray"):
        if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not math.isfinite(unit) or unit <= 0:
            raise ValueError(f"unit must be a capacitance in fF above zero, not {unit!r}")
        if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
            raise ValueError(f"dummies must be a whole number of rings, not {dummies!r}")
        self.kit = kit
        self.unit = unit
        self.groups = patterns.parse_ratio(groups)
        self.dummies = dummies
        self.name = name
        self.side = unit_side(kit, unit)
        self.letters = patterns.LETTERS[: len(self.groups)]
        self.nets = {letter: letter.lower() for letter in self.letters}
        self.nested = len(self.groups) > 2
        self.rows = self.pattern()
        self.units = "/".join(self.rows)

    def label(self):
        return ":".join(str(count) for count in self.groups)

    @property
    def ports(self):
        return [self.nets[letter] for letter in self.letters] + ["bot"]

    def counts(self):
        return patterns.counts(self.units)

    def dummy_count(self):
        columns, rows = len(self.rows[0]) + 2 * self.dummies, len(self.rows) + 2 * self.dummies
        return columns * rows - len(self.units.replace("/", ""))

    def unit_capacitance(self):
        return self.kit.mim_capacitance(self.side, self.side)

    # unit patterns, bottom row first

    def pattern(self):
        counts = self.groups
        if self.nested:
            if sum(count % 2 for count in counts) > 1:
                raise ValueError(f"groups {self.label()}: one row about a common centroid holds at most one odd group")
            half = "".join(letter * (count // 2) for letter, count in zip(self.letters, counts))
            middle = "".join(letter for letter, count in zip(self.letters, counts) if count % 2)
            return [half + middle + half[::-1]]
        if counts[0] == counts[1] and counts[0] % 4 == 0:
            rows, columns = array_shape(2 * counts[0], 4)
            base = patterns.unit_string((columns // 2, columns // 2), "ABBA")
            lower = [base if index % 2 == 0 else swapped(base) for index in range(rows // 2)]
            return lower + [swapped(row[::-1]) for row in reversed(lower)]

        # Every unit has its half-turn image in the same group, which needs even counts.
        if any(count % 2 for count in counts):
            raise ValueError(f"groups {self.label()}: two groups about a common centroid need even counts")
        rows, columns = array_shape(sum(counts))
        spread = patterns.unit_string(tuple(count // 2 for count in counts), "ABAB")
        lower = [spread[index * columns : (index + 1) * columns] for index in range(rows // 2)]
        return lower + [row[::-1] for row in reversed(lower)]

    # drawing

    def build(self):
        kit = self.kit
        top, bottom = kit.mim_layer("top"), kit.mim_layer("bottom")
        cell = Cell(kit, self.name, {"unit_ff": self.unit, "groups": self.groups, "dummies": self.dummies,
                                     "side_nm": self.side, "units": self.units})
        router = Router(cell)
        unit = kit.mim(cell.layout, self.side, self.side, name=f"{self.name}_unit")
        side = self.side
        inset = unit.terminals["top"][0].left - unit.capm.left
        width = router.width(top)
        spacing = router.spacing(top)
        # Plates wider than 3 um need the wide-metal spacing, and so does anything attached within 0.4 um of them.
        clearance = max(spacing, kit.mim_rule("wide_space"))
        space = kit.mim_rule("space")
        channel = len(self.letters) * width + (len(self.letters) - 1) * spacing

        # unit grid
        core_rows, core_columns = len(self.rows), len(self.rows[0])
        rows, columns = core_rows + 2 * self.dummies, core_columns + 2 * self.dummies
        if self.nested:
            gap_x = max(space, clearance - 2 * inset)
            gap_y = [gap_x] * (rows - 1)
            if self.dummies:
                gap_y[self.dummies - 1] = max(space, 2 * clearance + channel - 2 * inset)
        else:
            gap_x = max(space, 2 * clearance + 2 * width + spacing - 2 * inset)
            gap_y = [max(space, 2 * clearance + width - 2 * inset)] * (rows - 1)
        pitch_x = side + gap_x
        y = [0]
        for gap in gap_y:
            y.append(y[-1] + side + gap)

        # units and dummies
        placed = {}
        for row in range(rows):
            for column in range(columns):
                core_row, core_column = row - self.dummies, column - self.dummies
                inside = 0 <= core_row < core_rows and 0 <= core_column < core_columns
                letter = self.rows[core_row][core_column] if inside else DUMMY
                trans = db.Trans(column * pitch_x, y[row])
                cell.top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
                plate = unit.terminals["top"][0].transformed(trans)
                router.block(self.nets.get(letter, "bot"), top, plate)
                placed[(column, row)] = (letter, unit.capm.transformed(trans), plate)

        # dummy top plates to the bottom plate, outwards
        cut = kit.mim_rule("tie_cut")
        reach = kit.mim_rule("tie_gap") + cut // 2
        for (column, row), (letter, capm, plate) in placed.items():
            if letter != DUMMY:
                continue
            center = capm.center()
            if row < self.dummies:
                x, y_cut = center.x, capm.bottom - reach
            elif row >= rows - self.dummies:
                x, y_cut = center.x, capm.top + reach
            elif column < self.dummies:
                x, y_cut = capm.left - reach, center.y
            else:
                x, y_cut = capm.right + reach, center.y
            landing = router.via("bot", x, y_cut, bottom, top)[top]
            router.stub("bot", top, tie(landing, plate, width))

        # top-plate wiring
        core = {(column - self.dummies, row - self.dummies): value for (column, row), value in placed.items()
                if value[0] != DUMMY}
        if self.nested:
            buses = self._nested_wiring(router, core, clearance, width, spacing)
        else:
            buses = self._comb_wiring(router, core, core_rows, core_columns, pitch_x, inset, clearance, width, spacing)

        # common bottom plate under everything, pinned below the lowest unit
        sheet = cell.top.bbox()
        lowest = min(capm.bottom for _, capm, _ in placed.values())
        if lowest - sheet.bottom < kit.mim_rule("bottom_width"):
            sheet = db.Box(sheet.left, lowest - kit.mim_rule("bottom_width"), sheet.right, sheet.top)
        cell.draw(bottom, sheet)
        router.block("bot", bottom, sheet)
        router.check()

        for letter in self.letters:
            cell.add_pin(self.nets[letter], top, buses[letter])
        cell.add_pin("bot", bottom, db.Box(sheet.left, sheet.bottom, sheet.right, lowest))
        cell.parameters["ports"] = self.ports
        self.cell = cell
        return cell

    def _comb_wiring(self, router, core, core_rows, core_columns, pitch_x, inset, clearance, width, spacing):
        """Group A from a bus below through the right-hand track of each column gap, group B from
        a bus above through the left-hand one. Each unit reaches the finger beside it with the same stub.
        """
        half = width // 2
        top = self.kit.mim_layer("top")
        first = core[(0, 0)][2]
        plates = [plate for _, _, plate in core.values()]

        def a_track(gap):
            return first.left + gap * pitch_x - clearance - half

        def b_track(gap):
            return a_track(gap) - width - spacing

        fingers = {"A": {}, "B": {}}
        for (column, _), (letter, _, plate) in core.items():
            middle = plate.center().y
            if letter == "A":
                x = a_track(column)
                router.stub("a", top, db.Box(x - half, middle - half, plate.left + width, middle + half))
            else:
                x = b_track(column + 1)
                router.stub("b", top, db.Box(plate.right - width, middle - half, x + half, middle + half))
            fingers[letter].setdefault(x, []).append(middle)

        bus_y = {"A": min(plate.bottom for plate in plates) - clearance - half,
                 "B": max(plate.top for plate in plates) + clearance + half}
        buses = {}
        for letter, direction in (("A", 1), ("B", -1)):
            net = self.nets[letter]
            for x, middles in fingers[letter].items():
                far = max(middles) + half if direction > 0 else min(middles) - half
                router.wire(net, Track(top, False, x, width, 0, 0), bus_y[letter] - direction * half, far)
            low, high = min(fingers[letter]) - half, max(fingers[letter]) + half
            buses[letter] = router.wire(net, Track(top, True, bus_y[letter], width, 0, 0), low, high)
        return buses

    def _nested_wiring(self, router, core, clearance, width, spacing):
        """Every unit straight down to its group's track, innermost group nearest the row."""
        half = width // 2
        top = self.kit.mim_layer("top")
        units = {}
        for (column, _), (letter, _, plate) in sorted(core.items()):
            units.setdefault(letter, []).append(plate)
        bottom = min(plate.bottom for _, _, plate in core.values())
        order = sorted(units, key=lambda letter: units[letter][-1].left - units[letter][0].left)
        buses = {}
        for depth, letter in enumerate(order):
            net = self.nets[letter]
            track_y = bottom - clearance - half - depth * (width + spacing)
            xs = [plate.center().x for plate in units[letter]]
            for x, plate in zip(xs, units[letter]):
                router.stub(net, top, db.Box(x - half, track_y - half, x + half, plate.bottom + width))
            buses[letter] = router.wire(net, Track(top, True, track_y, width, 0, 0), min(xs) - half, max(xs) + half)
        return buses
