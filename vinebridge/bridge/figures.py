# ---------------------------------------------------------------------------
# figures.py  bridge figures from the settled bench tables
# ---------------------------------------------------------------------------
import math
from collections.abc import Mapping
from dataclasses import replace

from ..study import StudyError, line
from . import equation
from .sizing import MU_BALANCE, SizingError, trim_residual

SWEEP          = "sweep"
OUTP           = "i(vp)"
OUTN           = "i(vn)"
CODE_TOLERANCE = 1e-9


class FigureError(ValueError):
    """A bench table or a set of values that gives no figure."""


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise FigureError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _series(values, where, least=1):
    if isinstance(values, (str, bytes, Mapping)):
        raise FigureError(f"{where}: {values!r} is not a sequence of numbers")
    try:
        values = list(values)
    except TypeError:
        raise FigureError(f"{where}: {values!r} is not a sequence of numbers") from None
    if len(values) < least:
        raise FigureError(f"{where}: {len(values)} values, at least {least} needed")
    return [_finite(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _sweep(temps, mus, least):
    temps = _series(temps, "temps", least)
    mus = _series(mus, "mus", least)
    if len(temps) != len(mus):
        raise FigureError(f"{len(temps)} temperatures against {len(mus)} values of mu")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise FigureError(f"temps: {temps} do not rise")
    return temps, mus


# ---------------------------------------------------------------- tables
def by_code(rows, column):
    """{code: value} of one column over a sweep of whole trim codes."""
    if not rows:
        raise FigureError(f"{column}: no rows")
    values = {}
    for number, row in enumerate(rows):
        where = f"row {number}"
        if not isinstance(row, Mapping) or SWEEP not in row or column not in row:
            raise FigureError(f"{where}: no '{SWEEP}' and '{column}' columns")
        sweep = _finite(row[SWEEP], f"{where} {SWEEP}")
        code = round(sweep)
        if abs(sweep - code) > CODE_TOLERANCE:
            raise FigureError(f"{where}: sweep {sweep!r} is not a whole code")
        if code in values:
            raise FigureError(f"{where}: code {code} appears twice")
        values[code] = _finite(row[column], f"{where} {column}")
    return values


# ---------------------------------------------------------------- balance
def error_currents(rows):
    """Ierr = i(vp) - i(vn) at every code."""
    outp = by_code(rows, OUTP)
    outn = by_code(rows, OUTN)
    return {code: outp[code] - outn[code] for code in outp}


def mu_by_code(high_rows, low_rows):
    high = error_currents(high_rows)
    low = error_currents(low_rows)
    if set(high) != set(low):
        raise FigureError(f"codes {sorted(high)} at level H differ from {sorted(low)} "
                          "at level L")
    mus = {}
    for code in sorted(high):
        try:
            mus[code] = equation.mu_from_currents(high[code], low[code])
        except equation.EquationError as error:
            raise FigureError(f"code {code}: {error}") from None
    return mus


def nonlinearity_degc(temps, mus):
    """Worst distance of mu from its least-squares line, in degC, and the
    line's slope per K."""
    temps, mus = _sweep(temps, mus, 3)
    if len(set(mus)) == 1:
        raise FigureError("mus: mu does not change with temperature")
    try:
        _, slope, worst = line(list(zip(temps, mus)))
    except StudyError as error:
        raise FigureError(str(error)) from None
    if slope == 0 or not math.isfinite(slope):
        raise FigureError(f"slope: {slope!r} per K gives no temperature")
    return worst / abs(slope), slope


def trimmed_error_degc(temps, mus, offset, slope):
    """Worst |T_read - T| with T_read = (mu - offset) / slope, and the
    temperature where it occurs."""
    temps, mus = _sweep(temps, mus, 1)
    offset = _finite(offset, "offset")
    slope = _finite(slope, "slope")
    if slope == 0:
        raise FigureError("slope: zero gives no temperature")
    errors = [abs((mu - offset) / slope - temp) for temp, mu in zip(temps, mus)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], temps[worst]


# ---------------------------------------------------------------- trim
def _beyond_end(mus, code, target):
    codes = sorted(mus)
    inner = codes[1] if code == codes[0] else codes[-2]
    distance = abs(target - mus[code]) / abs(mus[code] - mus[inner])

    # A distance under half an ulp of 0.5 rounds the sum back to 0.5, which
    # would pass the limit, so the figure is held at the next float up.
    return max(0.5 + distance, math.nextafter(0.5, math.inf))


def trim_figure(settings, target=MU_BALANCE):
    """Worst trim residual in LSB over the settings, the setting that gives
    it and every setting's Residual.  A saturated setting reports 0.5 plus
    the distance of the target beyond the end code, in steps of the end
    step, so it is finite and always fails a 0.5 limit."""
    if not isinstance(settings, Mapping) or not settings:
        raise FigureError("settings: no trim sweeps")
    target = _finite(target, "target")
    results = {}
    for name, mus in settings.items():
        if not isinstance(mus, Mapping) or any(
                isinstance(code, bool) or not isinstance(code, int) for code in mus):
            raise FigureError(f"{name}: mu is not given by whole codes")
        try:
            residual = trim_residual(mus, target)
        except SizingError as error:
            raise FigureError(f"{name}: {error}") from None
        if residual.saturated:
            residual = replace(residual, lsb=_beyond_end(mus, residual.code, target))
        results[name] = residual
    worst = max(results, key=lambda name: results[name].lsb)
    return results[worst].lsb, worst, results


# ---------------------------------------------------------------- trim string
def arm_resistances(currents_by_code, open_current, volts):
    """Arm resistance at every code from the current its node delivers to
    the bench, R = volts / (I - I_open).  volts is the far end of the arm
    less the node, and open_current is the node current at code -1, where
    no tap is selected."""
    if not isinstance(currents_by_code, Mapping) or not currents_by_code:
        raise FigureError("currents: no codes")
    open_current = _finite(open_current, "open_current")
    volts = _finite(volts, "volts")
    if volts == 0:
        raise FigureError("volts: no voltage across the arm")
    resistances = {}
    for code, current in currents_by_code.items():
        change = _finite(current, f"code {code}") - open_current
        if change == 0:
            raise FigureError(f"code {code}: the arm carries no current")
        resistance = volts / change
        if resistance <= 0:
            raise FigureError(f"code {code}: {resistance:.6g} Ohm is not a resistance, "
                              "check the node and the sign of volts")
        resistances[code] = resistance
    return resistances


def rn1_from_outp(currents_by_code, open_current, vcm):
    """Rn arm 1, from outp to vss."""
    vcm = _finite(vcm, "vcm")
    if vcm <= 0:
        raise FigureError(f"vcm: {vcm} V puts no voltage across Rn arm 1")
    return arm_resistances(currents_by_code, open_current, -vcm)


def rn2_from_outn(currents_by_code, open_current, vdd, vcm):
    """Rn arm 2, from vdd to outn."""
    vdd = _finite(vdd, "vdd")
    vcm = _finite(vcm, "vcm")
    if not 0 < vcm < vdd:
        raise FigureError(f"vcm: {vcm} V is not between 0 and vdd {vdd} V")
    return arm_resistances(currents_by_code, open_current, vdd - vcm)


def dnl_steps(resistances):
    """Signed DNL of every step of a string given for codes 0 to N, in LSB
    of its end-to-end step."""
    if isinstance(resistances, Mapping):
        codes = sorted(resistances)
        if codes != list(range(len(codes))):
            raise FigureError(f"codes {codes} are not 0 to N")
        resistances = [resistances[code] for code in codes]
    values = _series(resistances, "resistances", 2)
    steps = [later - earlier for earlier, later in zip(values, values[1:])]

    # A shorted unit is a step of zero, DNL -1, which is a figure, not an
    # error.  Only a string that does not rise end to end has no LSB.
    if values[-1] <= values[0]:
        raise FigureError(f"the string does not rise from code 0 ({values[0]:.6g} Ohm) "
                          f"to code {len(steps)} ({values[-1]:.6g} Ohm)")
    lsb = (values[-1] - values[0]) / len(steps)
    return [step / lsb - 1 for step in steps]


def worst_dnl_lsb(resistances):
    """Worst |DNL| of a string given for codes 0 to N, and its step."""
    errors = [abs(dnl) for dnl in dnl_steps(resistances)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


# ---------------------------------------------------------------- supply
def supply_shift_degc_per_v(mu_low_supply, mu_high_supply, v_low, v_high, slope_per_k):
    mu_low_supply = _finite(mu_low_supply, "mu_low_supply")
    mu_high_supply = _finite(mu_high_supply, "mu_high_supply")
    v_low = _finite(v_low, "v_low")
    v_high = _finite(v_high, "v_high")
    slope_per_k = _finite(slope_per_k, "slope_per_k")
    if v_high <= v_low:
        raise FigureError(f"v_high {v_high} V must exceed v_low {v_low} V")
    if slope_per_k == 0:
        raise FigureError("slope_per_k: zero gives no temperature")
    return abs((mu_high_supply - mu_low_supply) / slope_per_k) / (v_high - v_low)


def worst_supply_shift(cases):
    """cases maps a name to the arguments of supply_shift_degc_per_v.
    Gives the worst shift, its name and every shift."""
    if not isinstance(cases, Mapping) or not cases:
        raise FigureError("cases: no supply cases")
    shifts = {}
    for name, case in cases.items():
        if isinstance(case, (str, bytes, Mapping)) or len(case) != 5:
            raise FigureError(f"{name}: {case!r} is not (mu_low_supply, mu_high_supply, "
                              "v_low, v_high, slope_per_k)")
        try:
            shifts[name] = supply_shift_degc_per_v(*case)
        except FigureError as error:
            raise FigureError(f"{name}: {error}") from None
    worst = max(shifts, key=shifts.__getitem__)
    return shifts[worst], worst, shifts


def average_current(i_high, i_low, mu=0.5):
    """Return-to-zero average over a period at mu, in the units given."""
    i_high = _finite(i_high, "i_high")
    i_low = _finite(i_low, "i_low")
    mu = _finite(mu, "mu")
    if not 0 <= mu <= 1:
        raise FigureError(f"mu: {mu} is not between 0 and 1")
    if i_high == 0 or (i_high > 0) != (i_low > 0):
        raise FigureError(f"i_high {i_high} and i_low {i_low} do not flow the same way")
    if abs(i_low) <= abs(i_high):
        raise FigureError(f"|i_low| {abs(i_low)} must exceed |i_high| {abs(i_high)}, "
                          "because level L leaves RD out of the Rp arms")
    return (1 + mu) / 2 * abs(i_high) + (1 - mu) / 2 * abs(i_low)


# ---------------------------------------------------------------- settling
QUIET_SHARE = 0.25      # last share of a window that must stay in the band


def settling_times(times, values, edges, end, tolerance=1e-3):
    """Time from each edge until the waveform stays within tolerance of the
    step around its final value, the value at the end of the edge's window
    (the next edge, or end).  A window whose last QUIET_SHARE leaves the
    band has no final value and gives None, a miss, never its length."""
    times = _series(times, "times", 2)
    values = _series(values, "values", 2)
    if len(times) != len(values):
        raise FigureError(f"{len(times)} times against {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError("times do not rise")
    edges = _series(edges, "edges", 1)
    end = _finite(end, "end")
    bounds = edges + [end]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise FigureError(f"edges {edges} and end {end} do not rise")
    if edges[0] <= times[0] or end > times[-1]:
        raise FigureError(f"the waveform from {times[0]} to {times[-1]} does not hold the "
                          f"edges {edges} and the end {end}")

    def at(moment):
        """Value at the last sample not after the moment."""
        index = max(index for index, time in enumerate(times) if time <= moment)
        return values[index]

    results = []
    for edge, stop in zip(bounds, bounds[1:]):
        before, final = at(edge), at(stop)
        step = final - before
        if step == 0:
            raise FigureError(f"edge at {edge}: no step")
        band = tolerance * abs(step)
        window = [(time, value) for time, value in zip(times, values) if edge < time <= stop]
        quiet = stop - QUIET_SHARE * (stop - edge)
        if any(abs(value - final) > band for time, value in window if time >= quiet):
            results.append(None)
            continue

        # the band is entered for good between the last sample outside and the next
        outside = [index for index, (_, value) in enumerate(window) if abs(value - final) > band]
        if not outside:
            results.append(0.0)
            continue
        last = outside[-1]
        (t0, v0), (t1, v1) = window[last], window[last + 1]
        edge_of_band = final + math.copysign(band, v0 - final)
        share = (v0 - edge_of_band) / (v0 - v1) if v0 != v1 else 1.0
        results.append(t0 + share * (t1 - t0) - edge)
    return results


def worst_settling(times, values, edges, end, tolerance=1e-3):
    """Worst settling time over the edges, and the edge; None for a miss."""
    results = settling_times(times, values, edges, end, tolerance)
    for edge, result in zip(edges, results):
        if result is None:
            return None, edge
    worst = max(range(len(results)), key=results.__getitem__)
    return results[worst], edges[worst]


def dynamic_gain(times, values, edges, end, half_period):
    """eps: the charge that a low pulse moves beyond its settled levels,
    over the settled charge of one half period.  edges are the H-to-L and
    the L-to-H edge of the pulse, and each level's settled value is its
    value at the end of its window."""
    times = _series(times, "times", 2)
    values = _series(values, "values", 2)
    edges = _series(edges, "edges", 2)
    if len(edges) != 2:
        raise FigureError(f"edges {edges}: a pulse has two")
    half_period = _finite(half_period, "half_period")
    if half_period <= 0:
        raise FigureError(f"half_period: {half_period} is not a time")
    bounds = edges + [_finite(end, "end")]
    excess = 0.0
    finals = []
    for edge, stop in zip(bounds, bounds[1:]):
        window = [(time, value) for time, value in zip(times, values) if edge <= time <= stop]
        if len(window) < 2:
            raise FigureError(f"edge at {edge}: fewer than two samples in its window")
        final = window[-1][1]
        finals.append(final)
        excess += sum((t1 - t0) * ((v0 + v1) / 2 - final)
                      for (t0, v0), (t1, v1) in zip(window, window[1:]))
    low, high = finals
    if low == high:
        raise FigureError("the pulse has no step")
    return excess / ((low - high) * half_period)
