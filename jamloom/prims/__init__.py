from jamloom.prims.caparray import caparray
from jamloom.prims.caparray import check as caparray_check
from jamloom.prims.mirror import check as mirror_check
from jamloom.prims.mirror import mirror
from jamloom.prims.pair import PrimitiveError, pair
from jamloom.prims.pair import check as pair_check
from jamloom.prims.ring import RingError, guard_ring, ring_canvas
from jamloom.prims.ring import check_kind as ring_check

__all__ = [
    "PrimitiveError", "RingError",
    "pair", "mirror", "caparray", "guard_ring", "ring_canvas",
    "pair_check", "mirror_check", "caparray_check", "ring_check",
]
