# ---------------------------------------------------------------------------
# cells.py  primitive cells built and signed off
# ---------------------------------------------------------------------------
"""The cells that `make` builds and signoff/primitives.toml judges.

The units are those of the bridge sizing (vinebridge.bridge.sizing): the
2 kOhm rsil unit of the Rp arms, the same 2 kOhm in rppd for the rival
pair, and the rhigh trim step, drawn as the two 31-unit trim strings of
the Rn arms.  The lengths are written here rather than read from the
sizing, because the resistor study extracts these cells to measure the
end term that the sizing uses; tests/test_sizing.py holds them equal.
"""

from .primitives import ResistorArray

ARRAYS = [
    ResistorArray("rsil_array", "rsil", w=0.5, l=142.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rsil unit array, two groups of eight"),
    ResistorArray("rppd_array", "rppd", w=1.0, l=7.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rppd unit array, two groups of eight"),
    ResistorArray("rhigh_array", "rhigh", w=1.0, l=15.335, units={"A": 31, "B": 31},
                  pattern="AB", description="rhigh trim strings, two groups of 31"),
]

CELLS = {cell.name: cell for cell in ARRAYS}
