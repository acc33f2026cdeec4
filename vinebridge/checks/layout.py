# ---------------------------------------------------------------------------
# layout.py  GDS reading shared by the layout checks
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

from ..tech import GDS

GDS_HEADER = b"\x00\x06\x00\x02"       # HEADER record of every GDSII stream


class LayoutError(RuntimeError):
    """A GDS file cannot be read; the message names the file."""


def read_top(path, error=LayoutError):
    """The layout of a GDS file and its one top cell.  Failures raise the
    given exception class, so each check keeps its own error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with path.open("rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        raise error(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable GDS: {failure}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise error(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, top, name):
    """Every shape of a layer under the top cell, flattened."""
    return db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))
