from .caparray import CapArray
from .guard_ring import GuardRing
from .mos_array import MosArray
from .mirror import Mirror
from .mos import Mos
from .pair import Pair
from .resistor import Resistor

__all__ = ["CapArray", "GuardRing", "MosArray", "Mirror", "Mos", "Pair", "Resistor"]
