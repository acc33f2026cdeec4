# ---------------------------------------------------------------------------
# test_trim_memory_figures.py  arithmetic of the memory's benches
# ---------------------------------------------------------------------------
import math

import pytest

from vinebridge.trim_memory import figures
from vinebridge.trim_memory.figures import FigureError

VDD = 3.0


# ---------------------------------------------------------------- levels
@pytest.mark.parametrize("volts, expected", [
    (2.71, 1), (2.69, None), (0.29, 0), (0.31, None), (1.5, None),
], ids=["just_above_high", "just_below_high", "just_below_low", "just_above_low", "middle"])
def test_level_bands(volts, expected):
    assert figures.level(volts, VDD) == expected


@pytest.mark.parametrize("volts, vdd", [(float("nan"), VDD), ("1.0", VDD), (1.0, 0.0)],
                         ids=["nan", "text", "no_supply"])
def test_level_refuses_garbled_input(volts, vdd):
    with pytest.raises(FigureError):
        figures.level(volts, vdd)


def test_pattern_errors_count_wrong_and_undecided_bits():
    assert figures.pattern_errors([1, 0, 1], [2.9, 0.1, 2.9], VDD) == 0
    assert figures.pattern_errors([1, 0, 1], [0.1, 0.1, 2.9], VDD) == 1     # 1 read as 0
    assert figures.pattern_errors([1, 0, 1], [2.9, 2.9, 2.9], VDD) == 1     # 0 read as 1
    assert figures.pattern_errors([1, 0, 1], [2.69, 0.31, 2.9], VDD) == 2   # between the bands


@pytest.mark.parametrize("expected, volts", [([1, 0], [2.9]), ([], []), ([1, 2], [2.9, 0.1])],
                         ids=["short", "empty", "not_a_bit"])
def test_pattern_errors_refuse_garbled_patterns(expected, volts):
    with pytest.raises(FigureError):
        figures.pattern_errors(expected, volts, VDD)


# ---------------------------------------------------------------- waveforms
def ramp(t_cross, rising=True):
    """An output that crosses the whole swing between t_cross and t_cross + 1."""
    times = [0.0, t_cross, t_cross + 1.0, 20.0]
    values = [0.0, 0.0, VDD, VDD] if rising else [VDD, VDD, 0.0, 0.0]
    return times, values


def test_settled_time_is_the_entry_into_the_band():
    times, values = ramp(4.0)
    assert figures.settled_time(times, values, 1.0, 20.0, 1, VDD) == pytest.approx(4.9)
    times, values = ramp(4.0, rising=False)
    assert figures.settled_time(times, values, 1.0, 20.0, 0, VDD) == pytest.approx(4.9)


def test_settled_time_counts_the_last_entry_after_a_glitch():
    times = [0.0, 2.0, 3.0, 5.0, 6.0, 7.0, 20.0]
    values = [0.0, VDD, VDD, 1.0, VDD, VDD, VDD]
    assert figures.settled_time(times, values, 0.0, 20.0, 1, VDD) == pytest.approx(5.85)


def test_settled_time_outside_the_band_at_the_end_is_none():
    times, values = ramp(4.0)
    assert figures.settled_time(times, values, 1.0, 20.0, 0, VDD) is None


def test_read_time_takes_the_slowest_output_in_either_order():
    early, late = ramp(2.0), ramp(6.0)
    for first, second in ((early, late), (late, early)):
        grid = sorted(set(early[0] + late[0]))
        outputs = [[figures.value_at(*first, t) for t in grid],
                   [figures.value_at(*second, t) for t in grid]]
        assert figures.read_time(grid, outputs, 1.0, 20.0, [1, 1], VDD) == pytest.approx(5.9)


def test_read_time_fails_on_an_output_that_never_settles():
    times, values = ramp(4.0)
    with pytest.raises(FigureError, match="q1 is not at 0"):
        figures.read_time(times, [values, values], 1.0, 20.0, [1, 0], VDD)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0], [0.0]), ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]), ([0.0, 1.0], [0.0, float("inf")]),
], ids=["missing_value", "backwards", "infinite"])
def test_waveforms_refuse_garbled_data(times, values):
    with pytest.raises(FigureError):
        figures.average(times, values, 0.0, 0.5)


def test_average_of_a_ramp_and_a_window_outside_the_data():
    times, values = [0.0, 10.0], [0.0, 10.0]
    assert figures.average(times, values, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(FigureError):
        figures.average(times, values, 5.0, 10.5)


# ---------------------------------------------------------------- threshold
def sweep(flip_index, points=10, low=6.0, step=0.1):
    log_ohms = [low + step * index for index in range(points)]
    volts = [VDD if index < flip_index else 0.0 for index in range(points)]
    return log_ohms, volts


def test_threshold_is_interpolated_at_half_the_supply():
    log_ohms, volts = sweep(4)
    ohms, where = figures.threshold(log_ohms, volts, VDD)
    assert where == "inside" and ohms == pytest.approx(10 ** 6.35)


def test_threshold_outside_the_sweep_names_its_side():
    assert figures.threshold(*sweep(0), VDD) == (pytest.approx(1e6), "below")
    assert figures.threshold(*sweep(10), VDD)[1] == "above"


def test_threshold_refuses_a_bit_that_reads_programmed_again():
    log_ohms, volts = sweep(4)
    volts[7] = VDD
    with pytest.raises(FigureError, match="programmed again"):
        figures.threshold(log_ohms, volts, VDD)


def test_threshold_refuses_an_undecided_point_away_from_the_flip():
    log_ohms, volts = sweep(4)
    volts[1] = 2.0
    with pytest.raises(FigureError, match="no level"):
        figures.threshold(log_ohms, volts, VDD)


def test_threshold_refuses_a_sweep_that_does_not_rise():
    log_ohms, volts = sweep(4)
    log_ohms[5] = log_ohms[4]
    with pytest.raises(FigureError, match="does not rise"):
        figures.threshold(log_ohms, volts, VDD)


def test_threshold_resolution_of_the_bench_sweeps():
    # coarse then fine sweep over 3 to 200 MOhm, as the bench runs them
    from vinebridge.trim_memory import benches
    span = math.log10(benches.THRESHOLD_HIGH / benches.THRESHOLD_LOW)
    fine = span / benches.THRESHOLD_COARSE / benches.THRESHOLD_FINE
    assert 10 ** fine - 1 < 0.02
