"""Differential pair, in one mirror-symmetric row or cross-coupled in a quad."""

import klayout.db as db

from . import patterns
from .mos_array import RING_FOR, MosArray


class Pair:
    """Two matched devices of `fingers` fingers each, W per finger `w` and `l` in um.

    Device 1 is A (pins d1, g1), device 2 is B (d2, g2), and both share the source s.
    With `quad` the devices are cross-coupled in two rows (AABB/BBAA for four fingers),
    each quarter holding half a device's fingers. Without it they share one row in the
    ABBA style. Either way the finger count must be even, since an odd count has no
    common-centroid arrangement.
    """

    ports = ["d1", "d2", "g1", "g2", "s", "b"]

    def __init__(self, kit, device="nmos", w=1.0, l=1.0, fingers=2, quad=False, ring=None, dummies=1, name="pair"):
        if device not in RING_FOR:
            raise ValueError(f"unknown device '{device}' (known: {', '.join(sorted(RING_FOR))})")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
            layout = "quad" if quad else "pair"
            raise ValueError(f"a {layout} needs an even finger count of two or more for a common centroid, not {fingers!r}")
        ring = ring or RING_FOR[device]
        if ring != RING_FOR[device]:
            raise ValueError(f"the {device} pair needs a {RING_FOR[device]} ring, not {ring}")
        self.kit = kit
        self.device = device
        self.w = w
        self.l = l
        self.fingers = fingers
        self.quad = quad
        self.ring = ring
        self.dummies = dummies
        self.name = name
        self.units = self.pattern()
        nets = {"A": {"d": "d1", "g": "g1", "s": "s"}, "B": {"d": "d2", "g": "g2", "s": "s"}}
        self.array = MosArray(kit, device=device, w=w, l=l, pattern=self.units, dummies=dummies, nets=nets, body="b", name=name)
        if quad:
            self._check_quad_length()

    def _check_quad_length(self):
        """Refuse an L at which a gate stub of the lower row comes within the metal1 spacing of a drain
        landing of the upper row, naming the least L that clears it at this W."""
        kit = self.kit
        metal1 = kit.role("metal1")
        rule = kit.routing[metal1][1]
        spacing = kit.rule(rule)
        least = self.array.l_nm
        while self.array.row_clearance(kit.mos(db.Layout(), self.device, self.array.w_nm, least)) < spacing:
            least += kit.grid
        if least > self.array.l_nm:
            raise ValueError(f"a quad of {self.device} W {self.w:g} um needs L of at least {least / 1000:g} um on "
                             f"{kit.name}, not {self.l:g} um, since below it a gate stub of the lower row comes within "
                             f"{rule} ({spacing} nm) of a drain landing of the upper row on {metal1}")

    def pattern(self):
        half = self.fingers // 2
        if self.quad:
            return "A" * half + "B" * half + "/" + "B" * half + "A" * half
        return patterns.unit_string((self.fingers, self.fingers), "ABBA")

    def build(self):
        cell = self.array.build()
        cell.parameters.update({"fingers": self.fingers, "quad": self.quad, "units": self.units, "ports": self.ports})
        return cell
