"""One multi-finger MOS with its guard ring, as the kit draws it."""

import klayout.db as db

from ..cell import Cell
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
        self.w_nm = kit.nm(w, "W")
        self.l_nm = kit.nm(l, "L")
        kit.check_size(device, self.w_nm, self.l_nm)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ValueError(f"fingers must be a whole number of one or more, not {fingers!r}")
        self.fingers = fingers
        self.name = name

    def build(self):
        kit = self.kit
        r = kit.rules
        cell = Cell(kit, self.name, {"device": self.device, "w_nm": self.w_nm, "l_nm": self.l_nm, "fingers": self.fingers})
        device = kit.mos(cell.layout, self.device, self.w_nm, self.l_nm, self.fingers, name=f"{self.name}_device")
        cell.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))

        # source rail nearest, drain rail below it
        rail = r["via.1a"] + 2 * r["via.4a"]
        landing = r["via.5a"] - r["via.4a"]
        strips = device.terminals["s"] + device.terminals["d"]
        left = min(strip.left for strip in strips) - landing
        right = max(strip.right for strip in strips) + landing
        for k, terminal in enumerate(("s", "d")):
            top = -self.rail_gap - k * (rail + r["m2.2"])
            box = db.Box(left, top - rail, right, top)
            cell.draw("met2", box)
            cell.add_pin(terminal, "met2", box)
            for strip in device.terminals[terminal]:
                x = strip.center().x
                cell.draw("met1", db.Box(strip.left, box.bottom - landing, strip.right, strip.bottom))
                cell.cut("via", "via.1a", x, box.center().y)
        cell.add_pin("g", "met1", device.terminals["g"][0])

        inner = cell.top.bbox().enlarged(self.ring_margin, self.ring_margin)
        segments = GuardRing(kit, RING_FOR[self.device], inner).draw(cell)
        cell.add_pin("b", "met1", segments[0])
        return cell
