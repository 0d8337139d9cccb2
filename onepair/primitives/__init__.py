from .guard_ring import GuardRing
from .mos_array import MosArray
from .mirror import Mirror

__all__ = ["GuardRing", "MosArray", "Mirror"]
