# ---------------------------------------------------------------------------
# test_bridge_dc_netlist.py  DC decks without the extracted capacitors
# ---------------------------------------------------------------------------
"""The balance deck of the current bench on the R/C netlist, run with its
capacitors and without them (make extract writes the netlist before the
tests run).  Capacitors carry nothing in DC, but the two matrices differ
in structure, so Newton's iterates differ by rounding and each run stops
within the deck's reltol of 1e-6.  The agreement of 1e-9 that the R/C issue
asks for is therefore kept as a listed miss (doc/characterisation.rst 6.2); the
figures agree within the deck's own tolerance."""

from pathlib import Path

import pytest

from vinebridge.bridge import benches, common, figures

EXTRACTED = Path("build/extracted/rc/wheatstone_bridge.spice")
FIRST, LAST = 9, 15
ASKED = 1e-9                 # relative, each current and mu
TOLERANCE = 1e-5             # relative, ten times the deck's reltol


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no R/C netlist, run make extract first")
    folder = tmp_path_factory.mktemp("dc")
    setting = benches.Setting(common.typical_header(folder, 37.5), EXTRACTED.resolve(), folder,
                              3.3, 37.5)
    runner = benches.Runner(setting, "dc")
    control = benches.sweep_codes("balance", FIRST, LAST)
    start = benches.Start(code=FIRST)
    found = {}
    for kept in (False, True):
        run, _ = runner.run(control, start=start, capacitors=kept)
        table = benches.read_table(run / "balance.txt", 2 * (LAST - FIRST + 1))
        high, low = benches.split_levels(table, FIRST, LAST)
        found[kept] = (table, figures.mu_by_code(high, low))
    return found


def largest_gaps(runs):
    (without, mus), (kept, kept_mus) = runs[False], runs[True]
    gaps = {column: max(abs(first[column] - second[column]) / abs(second[column])
                        for first, second in zip(without, kept))
            for column in benches.COLUMNS}
    gaps["mu"] = max(abs(mus[code] - kept_mus[code]) / abs(kept_mus[code]) for code in mus)
    return gaps


def test_capacitors_change_no_figure_beyond_the_tolerance(runs):
    assert all(gap <= TOLERANCE for gap in largest_gaps(runs).values()), largest_gaps(runs)


@pytest.mark.xfail(strict=True, reason="listed miss: Newton stops within reltol 1e-6, so "
                   "the supply current differs by about 1e-6 (characterisation 6.2)")
def test_capacitors_change_no_figure_beyond_one_part_in_a_billion(runs):
    assert all(gap <= ASKED for gap in largest_gaps(runs).values()), largest_gaps(runs)
