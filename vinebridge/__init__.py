# ---------------------------------------------------------------------------
# __init__.py  vinebridge layout primitives and bridge front end
# ---------------------------------------------------------------------------
"""Layout primitives and the Wheatstone-bridge front end on IHP SG13G2."""

__version__ = "0.1.0"
