"""Rows of single-finger MOS units in a unit pattern, with dummies, rails and a guard ring."""

import math

import klayout.db as db

from ..cell import Cell
from . import patterns
from ..route import Router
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
    spine_gap = 400
    ring_margin = 400

    def __init__(self, kit, device="nmos", w=1.0, l=1.0, pattern="AB", dummies=1, nets=None, body="b", ring=True, currents=None, name="mos_array"):
        self.kit = kit
        self.device = device
        self.w_nm, self.l_nm = kit.mos_size(device, w, l)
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
        self.currents = dict(currents or {})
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

    def placements(self, row, unit_width, pitch, base=0):
        """Each unit of a row with its dummies, as (letter, transformation); the right half is mirrored."""
        units = DUMMY * self.dummies + row + DUMMY * self.dummies
        for index, letter in enumerate(units):
            x = index * pitch
            if 2 * index + 1 > len(units):
                yield letter, db.Trans(db.Trans.M90, x + unit_width, base)
            else:
                yield letter, db.Trans(x, base)

    def row_clearance(self, unit):
        """Least metal1 distance from a gate stub up to a row's top gate track to a via landing on the
        first source or drain track of the row above, in every column where both meet; None for one row.

        `unit` is the drawn unit. The two channels are placed as build places them, and their
        spacing does not depend on the rows' height, since both start on the track pitch.
        """
        kit = self.kit
        router = Router(Cell(kit, self.name))
        drop = kit.role("metal1")
        trunk = kit.role("metal2")
        unit_width = unit.diffusion.width()
        pitch = unit_width + kit.role_rule("diffusion_space")
        least = None
        for lower, upper in zip(self.rows, self.rows[1:]):
            _, gates = self._rail_nets(lower)
            below = list(reversed(self._rail_nets(upper)[0]))
            gate_tracks = router.channel_past(trunk, gates, 0, 1, self.currents)
            rail_tracks = router.channel_past(trunk, below, router.extent(gate_tracks)[1] + router.spacing(trunk), 1,
                                              self.currents)
            gate_track, rail_track = gate_tracks[gates[-1]], rail_tracks[below[0]]
            for (letter, trans), (other, other_trans) in zip(self.placements(lower, unit_width, pitch),
                                                             self.placements(upper, unit_width, pitch)):
                if DUMMY in (letter, other) or self.nets[letter]["g"] != gates[-1]:
                    continue
                gate = unit.terminals["g"][0].transformed(trans)
                stub = router.via_landing(drop, trunk, gate.center().x, gate_track.cut)
                for terminal in ("s", "d"):
                    if self.nets[other][terminal] != below[0]:
                        continue
                    strip = unit.terminals[terminal][0].transformed(other_trans)
                    landing = router.via_landing(drop, trunk, strip.center().x, rail_track.cut)
                    distance = math.hypot(max(0, landing.left - stub.right, stub.left - landing.right),
                                          max(0, landing.bottom - stub.top, stub.bottom - landing.top))
                    least = distance if least is None else min(least, distance)
        return least

    def build(self):
        kit = self.kit
        r = kit.rules
        cell = Cell(kit, self.name, {"device": self.device, "w_nm": self.w_nm, "l_nm": self.l_nm, "pattern": self.pattern, "dummies": self.dummies, "nets": self.nets})
        layout = cell.layout
        router = Router(cell)
        unit = kit.mos(layout, self.device, self.w_nm, self.l_nm, 1, name=f"{self.name}_unit")
        unit_width = unit.diffusion.width()
        pitch = unit_width + kit.role_rule("diffusion_space")
        gate_top = unit.terminals["g"][0].top
        implant = kit.mos_layers[self.device]["implant"]
        enclosure = kit.role_rule(f"{self.device}_implant_enclosure")
        local = kit.role("local")
        unit_local = unit.cell.bbox_per_layer(layout.layer(*kit.layers[local]))
        drop = kit.role("metal1")
        trunk = kit.role("metal2")
        spine_layer = kit.role("spine")
        spacing = router.spacing(trunk)

        trunks = []
        dummies = []
        y_next = 0
        for row in self.rows:
            below, above = self._rail_nets(row)

            # source and drain tracks below the row, nearest first
            below_tracks = router.channel_past(trunk, list(reversed(below)), y_next, 1, self.currents)
            base = router.extent(below_tracks)[1] + self.rail_gap
            base = -(-base // kit.grid) * kit.grid

            # gate tracks above it
            above_tracks = router.channel_past(trunk, above, base + gate_top + self.gate_gap, 1, self.currents)
            y_next = router.extent(above_tracks)[1] + spacing

            units = DUMMY * self.dummies + row + DUMMY * self.dummies
            for letter, trans in self.placements(row, unit_width, pitch, base):
                cell.top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
                nets = self.nets.get(letter, {"d": self.body, "g": self.body, "s": self.body})
                for terminal in ("s", "d", "g"):
                    router.block(nets[terminal], drop, unit.terminals[terminal][0].transformed(trans))
                if letter == DUMMY:
                    dummies.append(unit_local.transformed(trans))
                    continue
                for terminal in ("s", "d"):
                    strip = unit.terminals[terminal][0].transformed(trans)
                    track = below_tracks[nets[terminal]]
                    x_cut = strip.center().x
                    landing = router.via(nets[terminal], x_cut, track.cut, drop, trunk, [track])
                    router.stub(nets[terminal], drop, db.Box(strip.left, landing[drop].bottom, strip.right, strip.bottom))
                    trunks.append((nets[terminal], track, x_cut))
                gate = unit.terminals["g"][0].transformed(trans)
                track = above_tracks[nets["g"]]
                x_cut = gate.center().x
                landing = router.via(nets["g"], x_cut, track.cut, drop, trunk, [track])
                router.stub(nets["g"], drop, db.Box(landing[drop].left, gate.bottom, landing[drop].right, landing[drop].top))
                trunks.append((nets["g"], track, x_cut))

            if implant:
                row_left = -enclosure
                row_right = (len(units) - 1) * pitch + unit_width + enclosure
                cell.draw(implant, db.Box(row_left, base - enclosure, row_right, base + self.w_nm + enclosure))

        # one trunk per net and track, from its first cut to its last
        runs = {}
        for net, track, x_cut in trunks:
            key = (net, track.center)
            low, high, _ = runs.get(key, (x_cut, x_cut, track))
            runs[key] = (min(low, x_cut), max(high, x_cut), track)

        # spines to the right join the trunks of a net that has more than one
        array_right = (len(self.rows[0]) + 2 * self.dummies - 1) * pitch + unit_width
        count = {}
        for net, _ in runs:
            count[net] = count.get(net, 0) + 1
        spine_nets = [net for net in dict.fromkeys(net for net, _ in runs) if count[net] > 1]
        spines = router.channel_past(spine_layer, spine_nets, array_right + self.spine_gap, 1, self.currents)
        lower, upper = router.ordered(spine_layer, trunk)
        for net, spine in spines.items():
            cuts = []
            for (name, _), (low, high, track) in list(runs.items()):
                if name != net:
                    continue
                router.via(net, spine.cut, track.cut, lower, upper, [spine, track])
                runs[(name, track.center)] = (low, spine.cut, track)
                cuts.append(track.cut)
            router.wire(net, spine, min(cuts), max(cuts))

        labelled = set()
        for (net, _), (low, high, track) in runs.items():
            box = router.wire(net, track, low, high) if high > low else None
            if box is None:
                box = router.wire(net, track, low - track.width, high + track.width)
            if net not in labelled:
                cell.add_pin(net, trunk, box)
                labelled.add(net)

        well = kit.mos_layers[self.device]["well"]
        if well:
            margin = kit.role_rule("well_enclosure")
            cell.draw(well, cell.top.bbox().enlarged(margin, margin))

        if self.ring:
            kind = RING_FOR[self.device]
            inner = cell.top.bbox().enlarged(self.ring_margin, self.ring_margin)
            ring = GuardRing(kit, kind, inner, net=self.body)
            segments = ring.draw(cell)
            for segment in segments:
                router.block(self.body, drop, segment)
            cell.add_pin(self.body, drop, segments[0])
            for box in dummies:
                if box.center().x < inner.center().x:
                    tie = db.Box(inner.left, box.bottom, box.right, box.top)
                else:
                    tie = db.Box(box.left, box.bottom, inner.right, box.top)
                cell.draw(local, tie)
                router.block(self.body, local, tie)
            cell.ring = segments
        else:
            for box in dummies:
                cell.draw(local, box)
                router.block(self.body, local, box)
        router.check()
        cell.routed = router.shapes
        self.cell = cell
        return cell
