"""Onepair: analog layout primitives on klayout.db."""

from .kits import Kit, KitError, KNOWN_KITS
from .cell import Cell
from .primitives import CapArray, GuardRing, Mirror, Mos, MosArray, Pair, Resistor

__all__ = ["Kit", "KitError", "KNOWN_KITS", "Cell", "CapArray", "GuardRing", "MosArray", "Mirror", "Mos", "Pair", "Resistor"]
