"""A block's parts: primitives with the block net on each pin, shared by the layout and the schematic."""

from ..primitives import CapArray, Mirror, Mos, MosArray, Resistor

KINDS = ("mirror", "array", "mos", "resistor", "caparray")


class Part:
    """One primitive of a block.

    `kind` names the primitive, `parameters` are its arguments (W and L in um), and `nets`
    gives the block net on each of its pins. A pin left out of `nets` stays inside the part.
    """

    def __init__(self, name, kind, parameters, nets):
        if kind not in KINDS:
            raise ValueError(f"part {name}: unknown kind '{kind}' (known: {', '.join(KINDS)})")
        self.name = name
        self.kind = kind
        self.parameters = dict(parameters)
        self.nets = dict(nets)

    def __repr__(self):
        return f"Part({self.name!r}, {self.kind!r})"

    @property
    def device(self):
        return self.parameters.get("device", "resistor")

    def primitive(self, kit):
        """The primitive, named after the part so that its cells stay apart in the block's layout."""
        arguments = dict(self.parameters, name=self.name)
        if self.kind == "mirror":
            return Mirror(kit, **arguments)
        if self.kind == "array":
            return MosArray(kit, **arguments)
        if self.kind == "mos":
            return Mos(kit, **arguments)
        if self.kind == "caparray":
            return CapArray(kit, **arguments)
        return Resistor(kit, **arguments)

    def net(self, pin):
        return self.nets.get(pin, f"{self.name}_{pin}")


def find(parts, name):
    """The part of a block by its name."""
    for part in parts:
        if part.name == name:
            return part
    raise KeyError(name)
