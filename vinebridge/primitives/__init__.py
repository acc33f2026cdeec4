# ---------------------------------------------------------------------------
# __init__.py  layout primitives
# ---------------------------------------------------------------------------
from .resistor_array import ArrayError, ResistorArray

__all__ = ["ArrayError", "ResistorArray"]
