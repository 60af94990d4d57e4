# ==============================================================================
# __init__.py  Primitive classes by name
# ==============================================================================

from andlay.primitives.diffpair import DiffPair
from andlay.primitives.mosrow import MosRow
from andlay.primitives.ring import GuardRing

KINDS = {
    "mosrow": MosRow,
    "ring": GuardRing,
    "diffpair": DiffPair,
}
