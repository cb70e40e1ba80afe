from jamloom.prims.pair import PrimitiveError, pair
from jamloom.prims.ring import RingError, guard_ring

__all__ = ["PrimitiveError", "RingError", "pair", "guard_ring"]
