"""One multi-finger MOS with its guard ring, as the kit draws it."""

import klayout.db as db

from ..cell import Cell
from ..route import Router
from .guard_ring import GuardRing
from .mos_array import RING_FOR


class Mos:
    """A device of `fingers` gates of W `w` per finger and L `l` (um), pins d, g, s and b."""

    rail_gap = 300
    ring_margin = 400
    ports = ["d", "g", "s", "b"]

    def __init__(self, kit, device="nmos", w=1.0, l=1.0, fingers=1, name="mos"):
        self.kit = kit
        self.device = device
        self.w_nm, self.l_nm = kit.mos_size(device, w, l)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ValueError(f"fingers must be a whole number of one or more, not {fingers!r}")
        self.fingers = fingers
        self.name = name

    def build(self):
        kit = self.kit
        cell = Cell(kit, self.name, {"device": self.device, "w_nm": self.w_nm, "l_nm": self.l_nm, "fingers": self.fingers})
        device = kit.mos(cell.layout, self.device, self.w_nm, self.l_nm, self.fingers, name=f"{self.name}_device")
        cell.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))

        # source track nearest, drain track below it
        router = Router(cell)
        metal1, metal2 = kit.role("metal1"), kit.role("metal2")
        for terminal in ("s", "d", "g"):
            for box in device.terminals[terminal]:
                router.block(terminal, metal1, box)
        strips = device.terminals["s"] + device.terminals["d"]
        edge = min(strip.bottom for strip in strips) - self.rail_gap
        tracks = router.channel_past(metal2, ["s", "d"], edge, -1)
        for terminal in ("s", "d"):
            track = tracks[terminal]
            cuts = []
            for strip in device.terminals[terminal]:
                x = strip.center().x
                landing = router.via(terminal, x, track.cut, metal1, metal2, [track])
                router.stub(terminal, metal1, db.Box(strip.left, landing[metal1].bottom, strip.right, strip.bottom))
                cuts.append(x)
            low, high = min(cuts), max(cuts)
            if high == low:
                # a lone cut's wire must still meet the layer's area rule
                reach = max(track.width, -(-router.area(metal2) // track.width) // 2)
                reach = -(-reach // kit.grid) * kit.grid
                low, high = low - reach, high + reach
            cell.add_pin(terminal, metal2, router.wire(terminal, track, low, high))
        cell.add_pin("g", metal1, device.terminals["g"][0])

        inner = cell.top.bbox().enlarged(self.ring_margin, self.ring_margin)
        segments = GuardRing(kit, RING_FOR[self.device], inner).draw(cell)
        for segment in segments:
            router.block("b", metal1, segment)
        router.check()
        cell.add_pin("b", metal1, segments[0])
        cell.routed = router.shapes
        cell.ring = segments
        return cell
