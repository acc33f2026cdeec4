# ---------------------------------------------------------------------------
# test_settling.py  settling time and dynamic gain of a step waveform
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import pytest

from vinebridge.bridge import benches, figures
from vinebridge.bridge.benches import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIMIT = next(spec["max"] for spec in
             tomllib.loads((ROOT / "signoff" / "bridge.limits.toml").read_text())["spec"]
             if spec["name"] == "settling")
EDGES = [40e-6, 80e-6]
END = 120e-6
STEP = 10e-9


def times():
    return [index * STEP for index in range(round(END / STEP) + 1)]


def pulse(tau_down, tau_up=None, low=-1.0, high=1.0):
    """Level H until the first edge, L until the second, then H, each
    approached with its own time constant."""
    tau_up = tau_down if tau_up is None else tau_up
    values = []
    for time in times():
        if time <= EDGES[0]:
            values.append(high)
        elif time <= EDGES[1]:
            values.append(low + (high - low) * math.exp(-(time - EDGES[0]) / tau_down))
        else:
            values.append(high + (low - high) * math.exp(-(time - EDGES[1]) / tau_up))
    return values


# ---------------------------------------------------------------- settling time
def test_single_rc_settles_in_tau_ln_1000():
    tau = 0.5e-6
    results = figures.settling_times(times(), pulse(tau), EDGES, END)
    assert results == [pytest.approx(tau * math.log(1000), abs=STEP / 10)] * 2


@pytest.mark.parametrize("settle, passes", [(LIMIT * 0.999, True), (LIMIT * 1.001, False)])
def test_just_either_side_of_the_limit(settle, passes):
    tau = settle * 1e-6 / math.log(1000)
    worst, _ = figures.worst_settling(times(), pulse(tau), EDGES, END)
    assert (worst * 1e6 <= LIMIT) == passes


@pytest.mark.parametrize("down, up, edge", [(0.4e-6, 0.8e-6, EDGES[1]),
                                            (0.8e-6, 0.4e-6, EDGES[0])])
def test_worst_edge_in_both_orders(down, up, edge):
    worst, which = figures.worst_settling(times(), pulse(down, up), EDGES, END)
    assert which == edge
    assert worst == pytest.approx(0.8e-6 * math.log(1000), abs=STEP / 10)


def test_never_settling_is_a_miss_not_the_window():
    # a time constant of 20 us is still moving at the end of each window
    results = figures.settling_times(times(), pulse(20e-6), EDGES, END)
    assert results == [None, None]
    assert figures.worst_settling(times(), pulse(20e-6), EDGES, END) == (None, EDGES[0])


def test_ringing_that_returns_late_is_a_miss():
    values = pulse(0.5e-6)
    for index, time in enumerate(times()):
        if 75e-6 < time < 76e-6:
            values[index] += 0.01
    assert figures.settling_times(times(), values, EDGES, END)[0] is None


@pytest.mark.parametrize("arguments, message", [
    ((times()[:10], pulse(1e-6), EDGES, END), "times against"),
    ((list(reversed(times())), pulse(1e-6), EDGES, END), "times do not rise"),
    ((times(), pulse(1e-6), [80e-6, 40e-6], END), "do not rise"),
    ((times(), pulse(1e-6), EDGES, 130e-6), "does not hold"),
    ((times(), [0.0] * len(times()), EDGES, END), "no step"),
    ((times(), [math.nan] + pulse(1e-6)[1:], EDGES, END), "not a finite number"),
])
def test_bad_waveform_fails(arguments, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.settling_times(*arguments)


# ---------------------------------------------------------------- dynamic gain
def test_linear_pulse_has_no_dynamic_gain():
    assert figures.dynamic_gain(times(), pulse(0.5e-6), EDGES, END, 15.625e-6) == \
        pytest.approx(0, abs=1e-9)


def test_planted_charge_by_hand():
    # 1 pC more after the falling edge, on a step of 2 A over 15.625 us
    values = pulse(0.5e-6)
    for index, time in enumerate(times()):
        if 41e-6 <= time < 42e-6:
            values[index] += 1e-6
    eps = figures.dynamic_gain(times(), values, EDGES, END, 15.625e-6)
    assert eps == pytest.approx(1e-12 / (-2 * 15.625e-6), rel=2e-2)


# ---------------------------------------------------------------- bench table
def test_settle_table_garbled_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" time i(vp) i(vn) i(vsupply)\n 0 1e-7 -1e-7\n")
    with pytest.raises(BenchError, match="3 fields for 4 columns"):
        benches.read_table(path)


def test_dac_steps_hold_each_level_40_us():
    text = benches.dac_steps()
    assert text.startswith("PWL(0 1 4e-05 1 4.0005e-05 0 8e-05 0")
    assert text.endswith("0.00012 1)")
