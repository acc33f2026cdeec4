# ---------------------------------------------------------------------------
# test_coarse_range.py  coarse Rn range search without ngspice
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "coarse_range"

spec = importlib.util.spec_from_file_location(
    "coarse_range", ROOT / "benches" / "review" / "coarse_range.py")
coarse_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coarse_range)

# ngspice stdout of trim_corners.sp
DECK_OUTPUT = (CASES / "deck_output.log").read_text()


def flat(need_low, need_high):
    """Needed Rn over rsil; segment and trim step are 1 at every rhigh."""
    low, high = coarse_range.RSIL
    rhigh_low, rhigh_high = coarse_range.RHIGH
    return ([(low, need_low), (high, need_high)],
            [(rhigh_low, 1.0), (rhigh_high, 1.0)],
            [(rhigh_low, 1.0), (rhigh_high, 1.0)])


# ---------------------------------------------------------------- interpolate
def test_interpolate():
    points = [(2.0, 10.0), (4.0, 30.0)]
    assert coarse_range.interpolate(points, 2.0) == 10.0
    assert coarse_range.interpolate(points, 4.0) == 30.0
    assert coarse_range.interpolate(points, 2.5) == 15.0


# ---------------------------------------------------------------- worst margin
@pytest.mark.parametrize("need_low, need_high, worst", [
    (18.0, 30.0, 3.0),    # codes 3 to 15, worst at low rsil
    (25.0, 41.0, 5.0),    # codes 10 to 26, worst at high rsil
])
def test_worst_corner(need_low, need_high, worst):
    margin = coarse_range.worst_margin(flat(need_low, need_high), 15, 1, 1)
    assert margin == pytest.approx(worst)


@pytest.mark.parametrize("base, best", [
    (20, 11.0),           # codes 20 and 10, first range best
    (15, 15.0),           # codes 25 and 15, second range best
])
def test_best_range(base, best):
    assert coarse_range.worst_margin(flat(40.0, 40.0), base, 10, 2) == pytest.approx(best)


# ---------------------------------------------------------------- fewest ranges
def test_margin_just_above_limit():
    # base 10 leaves 2.51 codes at both ends, bases 9 and 11 leave 1.51
    count, options = coarse_range.fewest_ranges(flat(12.51, 38.49))
    assert count == 1
    assert {base for _, base, _ in options} == {10}
    assert coarse_range.best_option(options)[0] == pytest.approx(2.51)


def test_margin_just_below_limit():
    count, _ = coarse_range.fewest_ranges(flat(12.49, 38.51))
    assert count == 2


def test_no_count_reaches_margin(monkeypatch):
    monkeypatch.setattr(coarse_range, "GRID", 2)
    with pytest.raises(ValueError, match="no choice of up to 7 ranges"):
        coarse_range.fewest_ranges(flat(12.51, 38.49), margin=16)


@pytest.mark.parametrize("options", [
    [(3.0, 12, 4), (3.5, 11, 4)],
    [(3.5, 11, 4), (3.0, 12, 4)],
])
def test_best_option(options):
    assert coarse_range.best_option(options) == (3.5, 11, 4)


def test_deck_output_proposal():
    models = coarse_range.arm_models(coarse_range.parse_rows(DECK_OUTPUT))
    assert models[0] == [(6.02, 635.8), (7.98, 840.6)]
    count, options = coarse_range.fewest_ranges(models)
    margin, base, size = coarse_range.best_option(options)
    assert (count, base, size) == (4, 11, 4)
    assert margin == pytest.approx(3.87, abs=0.005)


# ---------------------------------------------------------------- parse rows
def test_parse_rows():
    rows = coarse_range.parse_rows(DECK_OUTPUT)
    assert len(rows) == 13
    assert rows[0]["row"] == 0 and rows[0]["rsil"] == 7.0 and rows[0]["need"] == 738.2
    assert rows[12]["row"] == 12 and rows[12]["segments"] == 23


def row_line(index):
    return next(line for line in DECK_OUTPUT.splitlines() if line.startswith(f"row {index} "))


@pytest.mark.parametrize("old, new, message", [
    (" step 7.01", "", "no step"),
    ("need 738.2", "need 738,2", "need '738,2' is not a number"),
    ("need 738.2", "need nan", "need 'nan' is not a number"),
    ("mu 0.473", "mu", "key without a value"),
    (row_line(12), "", "expected 13 rows .* found 12"),
    (row_line(12), row_line(12) + "\n" + row_line(12), "expected 13 rows .* found 14"),
    (DECK_OUTPUT, "", "expected 13 rows .* found 0"),
])
def test_garbled_rows(old, new, message):
    assert old in DECK_OUTPUT
    with pytest.raises(ValueError, match=message):
        coarse_range.parse_rows(DECK_OUTPUT.replace(old, new, 1))


def test_missing_one_sided_row():
    rows = coarse_range.parse_rows(DECK_OUTPUT.replace("row 5 rsil 7 rhigh 1020",
                                                       "row 5 rsil 7 rhigh 1021"))
    with pytest.raises(ValueError, match="move rhigh alone, found 1"):
        coarse_range.arm_models(rows)


def test_ngspice_failure(tmp_path, monkeypatch):
    spiceinit = tmp_path / coarse_range.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    failed = subprocess.CompletedProcess(["ngspice"], 1, stdout="", stderr="no such model")
    monkeypatch.setattr(coarse_range.subprocess, "run", lambda *args, **kwargs: failed)
    with pytest.raises(RuntimeError, match="(?s)ngspice exited 1 .*no such model"):
        coarse_range.run_deck()
