"""Rows of single-finger MOS units in a unit pattern, with dummies, rails and a guard ring."""

import klayout.db as db

from ..cell import Cell
from . import patterns
from .guard_ring import GuardRing

RING_FOR = {"nmos": "ptap", "pmos": "ntap"}
DUMMY = "."


class MosArray:
    """Units of one device (W per finger `w` and `l` in um) placed as a pattern such as "ABBA/BAAB".

    `nets` gives each letter its drain, gate and source nets, as {"A": {"d": "in", "g": "in", "s": "s"}}.
    `dummies` units are added at both ends of every row, with gate, source and drain tied to the body.
    """

    rail_gap = 300
    gate_gap = 300
    ring_margin = 400

    def __init__(self, kit, device="nmos", w=1.0, l=1.0, pattern="AB", dummies=1, nets=None, body="b", ring=True, name="mos_array"):
        self.kit = kit
        self.device = device
        self.w_nm = kit.nm(w, "W")
        self.l_nm = kit.nm(l, "L")
        kit.check_size(device, self.w_nm, self.l_nm)
        self.rows = patterns.rows(pattern)
        self.pattern = pattern
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
            raise ValueError(f"dummies must be a whole number of units, not {dummies!r}")
        self.dummies = dummies
        letters = sorted(patterns.counts(pattern))
        self.nets = nets or {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}", "s": "s"} for letter in letters}
        missing = [letter for letter in letters if letter not in self.nets]
        if missing:
            raise ValueError(f"no nets given for {', '.join(missing)}")
        self.body = body
        self.ring = ring
        self.name = name

    def fingers(self):
        return patterns.counts(self.pattern)

    def _rail_nets(self, row):
        source = []
        drain = []
        gate = []
        for letter in row:
            nets = self.nets[letter]
            for net, group in ((nets["s"], source), (nets["d"], drain), (nets["g"], gate)):
                if net not in group:
                    group.append(net)
        below = source + [net for net in drain if net not in source]
        return below, gate

    def build(self):
        kit = self.kit
        r = kit.rules
        cell = Cell(kit, self.name, {"device": self.device, "w_nm": self.w_nm, "l_nm": self.l_nm, "pattern": self.pattern, "dummies": self.dummies, "nets": self.nets})
        layout = cell.layout
        unit = kit.mos(layout, self.device, self.w_nm, self.l_nm, 1, name=f"{self.name}_unit")
        unit_width = unit.diffusion.width()
        pitch = unit_width + r["difftap.3"]
        rail = r["via.1a"] + 2 * r["via.4a"]
        rail_pitch = rail + r["m2.2"]
        # wires run on past a via so that two adjacent edges enclose it by via.5a and m2.5
        landing = r["via.5a"] - r["via.4a"]
        gate_top = unit.terminals["g"][0].top
        implant = "nsdm" if self.device == "nmos" else "psdm"
        li1 = layout.layer(*kit.layers["li1"])
        unit_li = unit.cell.bbox_per_layer(li1)

        rails = []
        dummies = []
        y_next = 0
        for row in self.rows:
            below, above = self._rail_nets(row)
            base = y_next + rail + (len(below) - 1) * rail_pitch + self.rail_gap
            below_y = {}
            above_y = {}
            for k, net in enumerate(below):
                top = base - self.rail_gap - k * rail_pitch
                below_y[net] = (top - rail, top)
                rails.append((net, top - rail, top))
            for k, net in enumerate(above):
                bottom = base + gate_top + self.gate_gap + k * rail_pitch
                above_y[net] = (bottom, bottom + rail)
                rails.append((net, bottom, bottom + rail))
            y_next = base + gate_top + self.gate_gap + (len(above) - 1) * rail_pitch + rail + r["m1.2"] + 2 * landing

            units = DUMMY * self.dummies + row + DUMMY * self.dummies
            for index, letter in enumerate(units):
                x = index * pitch
                flipped = 2 * index + 1 > len(units)
                if flipped:
                    trans = db.Trans(db.Trans.M90, x + unit_width, base)
                else:
                    trans = db.Trans(x, base)
                cell.top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
                if letter == DUMMY:
                    dummies.append(unit_li.transformed(trans))
                    continue
                nets = self.nets[letter]
                for terminal in ("s", "d"):
                    strip = unit.terminals[terminal][0].transformed(trans)
                    bottom, top = below_y[nets[terminal]]
                    cell.draw("met1", db.Box(strip.left, bottom - landing, strip.right, strip.bottom))
                    cell.cut("via", "via.1a", strip.center().x, (bottom + top) // 2)
                gate = unit.terminals["g"][0].transformed(trans)
                bottom, top = above_y[nets["g"]]
                center = gate.center().x
                cell.draw("met1", db.Box(center - rail // 2, gate.bottom, center + rail // 2, top + landing))
                cell.cut("via", "via.1a", center, (bottom + top) // 2)

            row_left = -r["nsd.5a"]
            row_right = (len(units) - 1) * pitch + unit_width + r["nsd.5a"]
            cell.draw(implant, db.Box(row_left, base - r["nsd.5a"], row_right, base + self.w_nm + r["nsd.5a"]))

        # spines join the rails of a net that has more than one
        array_right = (len(self.rows[0]) + 2 * self.dummies - 1) * pitch + unit_width
        rail_count = {}
        for net, _, _ in rails:
            rail_count[net] = rail_count.get(net, 0) + 1
        spine_nets = [net for net in dict.fromkeys(net for net, _, _ in rails) if rail_count[net] > 1]
        rail_end = array_right
        for k, net in enumerate(spine_nets):
            left = array_right + self.ring_margin + k * rail_pitch
            spans = [(bottom, top) for name, bottom, top in rails if name == net]
            cell.draw("met1", db.Box(left, min(b for b, _ in spans) - landing, left + rail, max(t for _, t in spans) + landing))
            for bottom, top in spans:
                cell.cut("via", "via.1a", left + rail // 2, (bottom + top) // 2)
            rail_end = left + rail + landing

        labelled = set()
        for net, bottom, top in rails:
            box = db.Box(-landing, bottom, rail_end, top)
            cell.draw("met2", box)
            if net not in labelled:
                cell.add_pin(net, "met2", box)
                labelled.add(net)

        if self.device == "pmos":
            well = r["difftap.8"]
            cell.draw("nwell", cell.top.bbox().enlarged(well, well))

        if self.ring:
            kind = RING_FOR[self.device]
            inner = cell.top.bbox().enlarged(self.ring_margin, self.ring_margin)
            ring = GuardRing(kit, kind, inner, net=self.body)
            segments = ring.draw(cell)
            cell.add_pin(self.body, "met1", segments[0])
            for box in dummies:
                if box.center().x < inner.center().x:
                    cell.draw("li1", db.Box(inner.left, box.bottom, box.right, box.top))
                else:
                    cell.draw("li1", db.Box(box.left, box.bottom, inner.right, box.top))
        else:
            for box in dummies:
                cell.draw("li1", box)
        self.cell = cell
        return cell
