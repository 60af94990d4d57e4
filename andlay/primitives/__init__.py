# ==============================================================================
# __init__.py  Primitive classes by name
# ==============================================================================

import importlib

from andlay.primitives.diffpair import DiffPair
from andlay.primitives.mosrow import MosRow
from andlay.primitives.ring import GuardRing


def lookup(kind):
    """The class of a primitive kind: module andlay.primitives.KIND, attribute PRIMITIVE."""
    if not isinstance(kind, str) or not kind.isidentifier() or kind.startswith("_"):
        return None
    try:
        module = importlib.import_module(f"andlay.primitives.{kind}")
    except ModuleNotFoundError:
        return None
    return getattr(module, "PRIMITIVE", None)
