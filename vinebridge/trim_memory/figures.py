# ---------------------------------------------------------------------------
# figures.py  arithmetic of the trim memory's benches
# ---------------------------------------------------------------------------
import math

LOW_LEVEL, HIGH_LEVEL = 0.1, 0.9      # fractions of vdd that count as a logic level


class FigureError(ValueError):
    """A figure cannot be read from the data; the message says why."""


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{what}: {value!r} is not a finite number")
    return float(value)


# ---------------------------------------------------------------- levels
def level(volts, vdd):
    """1 above 0.9 vdd, 0 below 0.1 vdd, None in between."""
    volts, vdd = _finite(volts, "level"), _finite(vdd, "vdd")
    if vdd <= 0:
        raise FigureError(f"vdd: {vdd} V is not positive")
    if volts > HIGH_LEVEL * vdd:
        return 1
    if volts < LOW_LEVEL * vdd:
        return 0
    return None


def pattern_errors(expected, volts, vdd):
    """Bits of one read that differ from the pattern, a level between the
    bands counting as an error; expected and volts run from bit 0."""
    if len(expected) != len(volts) or not expected:
        raise FigureError(f"pattern of {len(expected)} bits against {len(volts)} outputs")
    if any(bit not in (0, 1) for bit in expected):
        raise FigureError(f"pattern {expected} holds a value other than 0 and 1")
    return sum(level(value, vdd) != bit for bit, value in zip(expected, volts))


# ---------------------------------------------------------------- waveforms
def check_waveform(times, values, what):
    if len(times) != len(values) or len(times) < 2:
        raise FigureError(f"{what}: {len(times)} times against {len(values)} values")
    previous = None
    for time in times:
        time = _finite(time, f"{what} time")
        if previous is not None and time < previous:
            raise FigureError(f"{what}: time runs backwards at {time:g} s")
        previous = time
    for value in values:
        _finite(value, what)


def value_at(times, values, instant, what="waveform"):
    """Linear interpolation at instant, which must lie within the data."""
    check_waveform(times, values, what)
    # the last printed time can differ from the stop time in its last digit
    slack = 1e-9 * (times[-1] - times[0])
    if not times[0] - slack <= instant <= times[-1] + slack:
        raise FigureError(f"{what}: {instant:g} s lies outside {times[0]:g} to {times[-1]:g} s")
    instant = min(max(instant, times[0]), times[-1])
    for index in range(1, len(times)):
        if times[index] >= instant:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            share = (instant - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settled_time(times, values, start, end, bit, vdd):
    """The last instant in (start, end] at which the output enters the band
    of its expected level and stays there until end; None if it is outside
    the band at end."""
    check_waveform(times, values, "output")
    if bit not in (0, 1):
        raise FigureError(f"expected level {bit!r} is not 0 or 1")
    if not times[0] <= start < end <= times[-1]:
        raise FigureError(f"window {start:g} to {end:g} s lies outside the data")

    def inside(value):
        return level(value, vdd) == bit

    if not inside(value_at(times, values, end)):
        return None
    settled = start
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= end:
            continue
        if inside(values[index - 1]) != inside(values[index]) and not inside(values[index - 1]):
            # entry into the band, interpolated on the band edge
            edge = (HIGH_LEVEL if bit else LOW_LEVEL) * vdd
            v0, v1 = values[index - 1], values[index]
            settled = max(settled, t0 + (edge - v0) / (v1 - v0) * (t1 - t0))
    return settled


def read_time(times, outputs, sense_rise, end, expected, vdd):
    """From sense rising to the last output settled at its expected level;
    an output still outside its band at end raises FigureError."""
    if len(outputs) != len(expected):
        raise FigureError(f"{len(outputs)} outputs against {len(expected)} expected bits")
    last = sense_rise
    for bit, (values, level_expected) in enumerate(zip(outputs, expected)):
        settled = settled_time(times, values, sense_rise, end, level_expected, vdd)
        if settled is None:
            raise FigureError(f"q{bit} is not at {level_expected} by {end:g} s")
        last = max(last, settled)
    return last - sense_rise


def average(times, values, start, end, what="current"):
    """Time average over start to end by the trapezoidal rule."""
    check_waveform(times, values, what)
    slack = 1e-9 * (times[-1] - times[0])
    if not (times[0] - slack <= start < end <= times[-1] + slack):
        raise FigureError(f"{what}: window {start:g} to {end:g} s lies outside the data")
    start, end = max(start, times[0]), min(end, times[-1])
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


# ---------------------------------------------------------------- threshold
def threshold(log_ohms, volts, vdd):
    """The resistance at which a bit stops reading as programmed, from a
    sweep of log10 of the resistance upwards against the bit's output.

    Gives (ohms, 'inside') at the crossing of half the supply, interpolated
    in log10, or the sweep's end with 'below' (intact already at the first
    point) or 'above' (programmed still at the last).  An output between the
    bands at a swept point other than the two of the crossing, or one that
    reads as programmed again after the crossing, raises FigureError."""
    check_waveform(log_ohms, volts, "threshold sweep")
    if any(b <= a for a, b in zip(log_ohms, log_ohms[1:])):
        raise FigureError("threshold sweep: the resistance does not rise at every point")
    half = vdd / 2
    programmed = [value > half for value in volts]
    if not programmed[0]:
        return 10 ** log_ohms[0], "below"
    if all(programmed):
        return 10 ** log_ohms[-1], "above"
    flip = programmed.index(False)
    if any(programmed[flip:]):
        raise FigureError("threshold sweep: the bit reads as programmed again above "
                          f"{10 ** log_ohms[flip]:g} Ohm")
    for index, value in enumerate(volts):
        if index not in (flip - 1, flip) and level(value, vdd) is None:
            raise FigureError(f"threshold sweep: {value:g} V at {10 ** log_ohms[index]:g} Ohm "
                              "is no level")
    x0, x1 = log_ohms[flip - 1], log_ohms[flip]
    v0, v1 = volts[flip - 1], volts[flip]
    return 10 ** (x0 + (half - v0) / (v1 - v0) * (x1 - x0)), "inside"
