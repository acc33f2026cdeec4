# ---------------------------------------------------------------------------
# cells.py  primitive cells built and signed off
# ---------------------------------------------------------------------------
"""The cells that `make` builds and signoff/primitives.toml judges.

Unit lengths follow the arm sizing of the architecture (section 4): a
2 kOhm rsil unit for the Rp arms (Rp 300 units, RD 100 units), the same
2 kOhm in rppd for the rival pair, and the 7 kOhm rhigh trim step, each
at 37.5 degC and res_typ.
"""

from .primitives import ResistorArray

ARRAYS = [
    ResistorArray("rsil_array", "rsil", w=0.5, l=142.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rsil unit array, two groups of eight"),
    ResistorArray("rppd_array", "rppd", w=1.0, l=7.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rppd unit array, two groups of eight"),
    ResistorArray("rhigh_array", "rhigh", w=1.0, l=4.75, units={"A": 8, "B": 8},
                  pattern="AB", description="rhigh unit array, two groups of eight"),
]

CELLS = {cell.name: cell for cell in ARRAYS}
