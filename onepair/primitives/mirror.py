"""Ratioed current mirror with one or more outputs."""

from . import patterns
from .mos_array import MosArray


def output_names(ratio):
    outputs = len(ratio) - 1
    return ["out"] if outputs == 1 else [f"out{index}" for index in range(1, outputs + 1)]


class Mirror:
    """Mirror of `ratio` (1:4, 1:4:12) with W per finger `w` and `l` in um.

    `pattern` is a style (ABBA, ABAB) or an explicit unit string whose counts are a whole multiple
    of the ratio. Unit A is the diode (pin in); B, C, ... drive out (or out1, out2, ...).
    """

    def __init__(self, kit, ratio=(1, 1), w=1.0, l=1.0, pattern="ABBA", dummies=1, device="nmos", name="mirror"):
        self.kit = kit
        self.ratio = patterns.parse_ratio(ratio)
        self.units = patterns.resolve(self.ratio, pattern)
        self.style = pattern
        self.w = w
        self.l = l
        self.dummies = dummies
        self.device = device
        self.name = name
        self.outputs = output_names(self.ratio)
        letters = patterns.LETTERS
        nets = {letters[0]: {"d": "in", "g": "in", "s": "s"}}
        for index, out in enumerate(self.outputs, start=1):
            nets[letters[index]] = {"d": out, "g": "in", "s": "s"}
        self.nets = nets
        self.array = MosArray(kit, device=device, w=w, l=l, pattern=self.units, dummies=dummies, nets=nets, body="b", name=name)

    @property
    def ports(self):
        return ["in"] + self.outputs + ["s", "b"]

    def fingers(self):
        return self.array.fingers()

    def build(self):
        cell = self.array.build()
        cell.parameters.update({"ratio": self.ratio, "units": self.units, "ports": self.ports})
        return cell
