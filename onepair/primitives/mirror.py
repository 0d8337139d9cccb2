"""Ratioed current mirror with one or more outputs."""

from . import patterns
from .mos_array import MosArray


def output_names(ratio):
    outputs = len(ratio) - 1
    return ["out"] if outputs == 1 else [f"out{index}" for index in range(1, outputs + 1)]


def source_names(ratio, sources=None):
    """The source pin of each device, all on s unless `sources` names one for each entry of the ratio."""
    if sources is None:
        return ["s"] * len(ratio)
    sources = list(sources)
    if len(sources) != len(ratio):
        raise ValueError(f"sources {', '.join(map(str, sources))} name {len(sources)} pins for {len(ratio)} devices")
    taken = {"in", "b"} | set(output_names(ratio))
    for name in sources:
        if not isinstance(name, str) or not name.isidentifier() or name in taken:
            raise ValueError(f"source pin {name!r} must be a name other than {', '.join(sorted(taken))}")
    return sources


class Mirror:
    """Mirror of `ratio` (1:4, 1:4:12) with W per finger `w` and `l` in um.

    `pattern` is a style (ABBA, ABAB) or an explicit unit string whose counts are a whole multiple
    of the ratio. Unit A is the diode (pin in); B, C, ... drive out (or out1, out2, ...).
    All sources are on pin s, unless `sources` gives each device its own source pin, as a
    degenerated output needs (("s", "sr") puts the output of a 1:4 mirror on pin sr).
    """

    def __init__(self, kit, ratio=(1, 1), w=1.0, l=1.0, pattern="ABBA", dummies=1, device="nmos", name="mirror",
                 sources=None):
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
        self.sources = source_names(self.ratio, sources)
        letters = patterns.LETTERS
        nets = {letters[0]: {"d": "in", "g": "in", "s": self.sources[0]}}
        for index, out in enumerate(self.outputs, start=1):
            nets[letters[index]] = {"d": out, "g": "in", "s": self.sources[index]}
        self.nets = nets
        self.array = MosArray(kit, device=device, w=w, l=l, pattern=self.units, dummies=dummies, nets=nets, body="b", name=name)

    @property
    def ports(self):
        return ["in"] + self.outputs + list(dict.fromkeys(self.sources)) + ["b"]

    def fingers(self):
        return self.array.fingers()

    def build(self):
        cell = self.array.build()
        cell.parameters.update({"ratio": self.ratio, "units": self.units, "ports": self.ports})
        return cell
