"""One high-sheet poly resistor in its ptap guard ring."""

import klayout.db as db

from ..cell import Cell
from .guard_ring import GuardRing


class Resistor:
    """The kit's poly resistor of width `w` and body length `l` (um), pins p, n and b."""

    ports = ["p", "n", "b"]

    def __init__(self, kit, w=0.69, l=10.0, name="resistor"):
        self.kit = kit
        self.w_nm = kit.nm(w, "W")
        self.l_nm = kit.nm(l, "L")
        kit.check_resistor(self.w_nm, self.l_nm)
        self.model = kit.resistor_model(self.w_nm)
        self.squares = self.l_nm / self.w_nm
        self.name = name

    def build(self):
        kit = self.kit
        parameters = {"w_nm": self.w_nm, "l_nm": self.l_nm, "model": self.model}
        cell = Cell(kit, self.name, parameters)
        device = kit.resistor(cell.layout, self.w_nm, self.l_nm, name=f"{self.name}_device")
        cell.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
        metal1 = kit.role("metal1")
        cell.add_pin("p", metal1, device.terminals["r0"][0])
        cell.add_pin("n", metal1, device.terminals["r1"][0])
        segments = GuardRing(kit, "ptap", device.ring_inner).draw(cell)
        cell.add_pin("b", metal1, segments[0])
        heads = [("p", device.terminals["r0"][0]), ("n", device.terminals["r1"][0])]
        cell.routed = {metal1: heads + [("b", segment) for segment in segments]}
        cell.ring = segments
        return cell
