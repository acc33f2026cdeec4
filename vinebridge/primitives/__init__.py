# ---------------------------------------------------------------------------
# __init__.py  layout primitives
# ---------------------------------------------------------------------------
from .resistor_array import ArrayError, ResistorArray, interleave

__all__ = ["ArrayError", "ResistorArray", "interleave"]
