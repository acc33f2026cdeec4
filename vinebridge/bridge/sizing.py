# ---------------------------------------------------------------------------
# sizing.py  bridge arms, trim string and codes from the resistor study
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.sizing [--data data/resistor_study.csv] [--end extracted|card]

The Rp arms are rsil units, the Rn arms rhigh.  The trim step and the fixed
Rn are solved so that the balancing code sits a set margin inside both ends
of the 5-bit string at the two extreme pairs of independent rsil and rhigh
sheets.  Every figure comes from the study's fits at 37.5 degC unless a
temperature is named.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from itertools import product

from ..models import CORNERS
from ..study import DATA, StudyData, StudyError, line
from ..tech import on_grid
from . import equation

# ---------------------------------------------------------------- design values
VDD          = 3.3
TEMP         = 37.5
RANGE        = (27.5, 32.5, 37.5, 42.5, 47.5)
K            = 2.5
RP_TARGET    = 600e3        # Rp at 37.5 degC, res_typ
RSIL_WIDTH   = 0.5
RSIL_LENGTH  = 142.5        # a 2 kOhm unit
RHIGH_WIDTH  = 1.0
SEGMENTS     = 8
CODES        = 31           # units in the string, codes 0 to 31
MARGIN       = 1.5          # codes kept free at both ends
MU_BALANCE   = 0.5
SHORT_SEGMENTS = 2          # short_rn_arm: segments missing from one arm

LOW_PAIR  = ("bcs", "wcs")  # (rsil, rhigh) corner: the least Rn needed
HIGH_PAIR = ("wcs", "bcs")  # the most Rn needed
PAIRS = tuple(product(CORNERS, CORNERS))


class SizingError(ValueError):
    """The study's data cannot size the bridge as asked."""


@dataclass(frozen=True)
class Residual:
    """Trim search at one sheet pair: the code nearest mu = 0.5 and its
    residual in steps of the two codes that bracket 0.5."""
    code: int
    lsb: float
    saturated: bool


def trim_residual(mu_by_code, target=MU_BALANCE):
    """Residual at the nearest code, over the step between the two codes
    that bracket the target.  A target beyond either end of the string is
    saturated, and its residual is infinite, never the end code's."""
    codes = sorted(mu_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise SizingError(f"codes {codes} are not a run of two or more")
    values = [mu_by_code[code] for code in codes]
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"mu {value!r} is not a finite value")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SizingError("mu does not rise with the code")
    if target < values[0]:
        return Residual(codes[0], math.inf, True)
    if target > values[-1]:
        return Residual(codes[-1], math.inf, True)
    for low, high in zip(codes, codes[1:]):
        if mu_by_code[low] <= target <= mu_by_code[high]:
            step = mu_by_code[high] - mu_by_code[low]
            nearest = min((low, high), key=lambda code: (abs(mu_by_code[code] - target), code))
            return Residual(nearest, abs(mu_by_code[nearest] - target) / step, False)
    raise SizingError("no pair of codes brackets the target")


def worst_margin(needs):
    """Least room between a balancing code and an end of the string, as
    (codes, pair, 'low' or 'high'); needs maps a sheet pair to its code."""
    if not needs:
        raise SizingError("no sheet pairs to compare")
    worst = None
    for pair, need in needs.items():
        if not isinstance(need, (int, float)) or not math.isfinite(need):
            raise SizingError(f"code {need!r} at {pair} is not a finite value")
        for room, side in ((need, "low"), (CODES - need, "high")):
            if worst is None or room < worst[0]:
                worst = (room, pair, side)
    return worst


@dataclass
class Sizing:
    data: StudyData
    end: str = "extracted"
    switch_ohm: float = 0.0          # series switches of one arm path
    rp_units: int = 0
    rd_units: int = 0
    segment_bars: int = 0
    segment_length: float = 0.0
    unit_length: float = 0.0

    def __post_init__(self):
        if self.end not in ("extracted", "card"):
            raise SizingError(f"end: '{self.end}' is neither 'extracted' nor 'card'")
        if not isinstance(self.switch_ohm, (int, float)) or self.switch_ohm < 0:
            raise SizingError(f"switch_ohm: {self.switch_ohm!r} is not a resistance")
        if not self.rp_units:
            self.size()

    # ------------------------------------------------------------ bars
    def rsil_unit(self, corner, temp=TEMP):
        return self.data.resistance("rsil", RSIL_WIDTH, RSIL_LENGTH, temp, corner, self.end)

    def rhigh_bar(self, length, corner, temp=TEMP):
        return self.data.resistance("rhigh", RHIGH_WIDTH, length, temp, corner, self.end)

    def rp(self, corner, temp=TEMP):
        return self.rp_units * self.rsil_unit(corner, temp) + self.switch_ohm

    def rd(self, corner, temp=TEMP):
        return self.rd_units * self.rsil_unit(corner, temp)

    def fixed(self, corner, temp=TEMP, segments=SEGMENTS):
        return segments * self.segment_bars * self.rhigh_bar(self.segment_length, corner, temp)

    def step(self, corner, temp=TEMP):
        return self.rhigh_bar(self.unit_length, corner, temp)

    def rn(self, code, corner, temp=TEMP, segments=SEGMENTS):
        return self.fixed(corner, temp, segments) + code * self.step(corner, temp) \
            + self.switch_ohm

    # ------------------------------------------------------------ balance
    def rn_balance(self, rsil_corner, temp=TEMP, switch=0.0):
        """Rn arm at balance; switch is series resistance added to every path."""
        return equation.rn_for_mu(self.rp(rsil_corner, temp) + switch,
                                  self.rd(rsil_corner, temp), MU_BALANCE)

    def mu(self, code, pair, temp=TEMP):
        rsil_corner, rhigh_corner = pair
        return equation.mu_from_arms(self.rp(rsil_corner, temp), self.rd(rsil_corner, temp),
                                     self.rn(code, rhigh_corner, temp))

    def code_needed(self, pair, temp=TEMP):
        """Balancing code as a real number; the string holds 0 to CODES."""
        rsil_corner, rhigh_corner = pair
        return ((self.rn_balance(rsil_corner, temp) - self.switch_ohm
                 - self.fixed(rhigh_corner, temp)) / self.step(rhigh_corner, temp))

    def residual(self, pair, temp=TEMP):
        return trim_residual({code: self.mu(code, pair, temp) for code in range(CODES + 1)})

    def bracket(self, pair):
        """The two codes either side of the balance, inside the string."""
        need = self.code_needed(pair)
        low = min(max(math.floor(need), 0), CODES - 1)
        return low, low + 1

    # ------------------------------------------------------------ sizing
    def size(self):
        # whole groups of K's numerator and denominator keep k exact
        ratio = Fraction(K).limit_denominator(10)
        groups = round(RP_TARGET / (ratio.numerator * self.rsil_unit("typ")))
        if groups < 1:
            raise SizingError("Rp rounds to no unit")
        self.rp_units = groups * ratio.numerator
        self.rd_units = groups * ratio.denominator

        # first pass with one bar per segment gives the segment's size in steps
        self.segment_bars = 1
        self.solve_lengths()
        self.segment_bars = max(1, round(self.rhigh_bar(self.segment_length, "typ")
                                         / self.step("typ")))
        self.solve_lengths()

    def solve_lengths(self):
        """Segment and unit lengths that put the two extreme pairs at MARGIN
        and CODES - MARGIN.  Each rhigh bar is body * l + ends, so the two
        conditions are linear in the two lengths."""
        rows = []
        for pair, code in ((LOW_PAIR, MARGIN), (HIGH_PAIR, CODES - MARGIN)):
            rsil_corner, rhigh_corner = pair
            bars = SEGMENTS * self.segment_bars
            body, head = self.data.terms("rhigh", RHIGH_WIDTH, TEMP, rhigh_corner, self.end)
            target = (self.rn_balance(rsil_corner) - self.switch_ohm
                      - (bars + code) * 2 * head)
            rows.append((bars * body, code * body, target))
        (a, b, e), (c, d, f) = rows
        determinant = a * d - b * c
        if determinant == 0:
            raise SizingError("the extreme pairs give no unique trim step")
        segment = (e * d - b * f) / determinant
        unit = (a * f - e * c) / determinant
        if segment <= 0 or unit <= 0:
            raise SizingError(f"the extreme pairs need a segment of {segment:.3f} um and a "
                              f"unit of {unit:.3f} um, which cannot be drawn")
        self.segment_length = on_grid(segment)
        self.unit_length = on_grid(unit)

    # ------------------------------------------------------------ figures
    def pair_table(self):
        rows = []
        for pair in PAIRS:
            need = self.code_needed(pair)
            low, high = self.bracket(pair)
            rows.append({
                "pair": pair,
                "need": need,
                "margin_low": need,
                "margin_high": CODES - need,
                "residual": self.residual(pair),
                "bracket": (low, high),
                "mu": {(code, temp): self.mu(code, pair, temp)
                       for code in (low, high) for temp in (RANGE[0], RANGE[-1])},
            })
        return rows

    def current(self, corner, vdd=VDD):
        """Average and L-level bridge current at balance, both branches."""
        rp, rd = self.rp(corner), self.rd(corner)
        rn = self.rn_balance(corner)
        high_share = (1 + MU_BALANCE) / 2
        average = 2 * vdd * (high_share / (rp + rd + rn) + (1 - high_share) / (rp + rn))
        return average, 2 * vdd / (rp + rn)

    def temperature_line(self, corner="typ"):
        """mu over the sensor range with Rn set to balance at 37.5 degC:
        slope, span and worst deviation from the best-fit line in degC."""
        code = self.code_needed((corner, corner))
        points = [(temp, self.mu(code, (corner, corner), temp)) for temp in RANGE]
        _, slope, worst = line(points)
        return slope, points[0][1] - points[-1][1], worst / abs(slope)

    def short_arm_code(self, pair=HIGH_PAIR):
        """Balancing code with SHORT_SEGMENTS segments missing from one Rn
        arm.  The loop balances on the mean conductance of the two arms."""
        rsil_corner, rhigh_corner = pair
        target = 1 / self.rn_balance(rsil_corner)

        def excess(code):
            short = self.rn(code, rhigh_corner, segments=SEGMENTS - SHORT_SEGMENTS)
            whole = self.rn(code, rhigh_corner)
            return (1 / short + 1 / whole) / 2 - target

        # both arms stay positive from just above the short arm's fixed part
        low = -0.9 * self.fixed(rhigh_corner, segments=SEGMENTS - SHORT_SEGMENTS) \
            / self.step(rhigh_corner)
        high = 4.0 * CODES
        if excess(low) < 0 or excess(high) > 0:
            raise SizingError("short_rn_arm: no balance within four string lengths")
        for _ in range(200):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# ---------------------------------------------------------------- table
def report(sizing, other=None):
    lines = []
    typ = "typ"
    rp, rd = sizing.rp(typ), sizing.rd(typ)
    fixed, step = sizing.fixed(typ), sizing.step(typ)
    rn = sizing.rn_balance(typ)
    lines += [
        f"sizing from {sizing.data.source}, end term {sizing.end}, "
        f"switches {sizing.switch_ohm:g} Ohm per path, {TEMP} degC, res_typ",
        "",
        "quantity                     value",
        f"Rp                           {sizing.rp_units} rsil units "
        f"(w {RSIL_WIDTH} um, l {RSIL_LENGTH} um), {rp / 1e3:.2f} kOhm",
        f"RD                           {sizing.rd_units} rsil units, {rd / 1e3:.2f} kOhm, "
        f"k = {equation.ratio_k(rp - sizing.switch_ohm, rd):.4g}",
        f"Rn at balance                {rn / 1e3:.2f} kOhm (Rp / Rn = {rp / rn:.4f})",
        f"fixed Rn                     {SEGMENTS} segments of {sizing.segment_bars} rhigh "
        f"bars (w {RHIGH_WIDTH} um, l {sizing.segment_length} um), {fixed / 1e3:.2f} kOhm",
        f"trim step and PWM resistor   1 rhigh bar (w {RHIGH_WIDTH} um, "
        f"l {sizing.unit_length} um), {step / 1e3:.3f} kOhm, {100 * step / rn:.2f} % of Rn",
    ]
    slope, span, linearity = sizing.temperature_line()
    lines += [
        f"dmu/dT                       {slope:.5f} /K",
        f"mu span 27.5 to 47.5 degC    {span:.4f}",
        f"nonlinearity of mu           {linearity:.4f} degC",
        "",
        "sheet pair (rsil/rhigh)  code   margin low/high  nearest  residual  "
        "bracket  mu 27.5 / 47.5 degC at both codes",
    ]
    for row in sizing.pair_table():
        rsil_corner, rhigh_corner = row["pair"]
        residual = row["residual"]
        text = ("saturated" if residual.saturated else f"{residual.lsb:.3f}")
        low, high = row["bracket"]
        mu = row["mu"]
        lines.append(
            f"{rsil_corner:>4} / {rhigh_corner:<4} "
            f"{sizing.data.fit('rsil', rsil_corner)[1]['sheet_ohm_sq']:5.2f}/"
            f"{sizing.data.fit('rhigh', rhigh_corner)[1]['sheet_ohm_sq']:<5.0f} "
            f"{row['need']:6.2f}   {row['margin_low']:6.2f} / {row['margin_high']:<6.2f}  "
            f"{residual.code:>4}     {text:>9}  {low:>2}/{high:<2}    "
            f"{mu[(low, RANGE[0])]:.3f} / {mu[(low, RANGE[-1])]:.3f}, "
            f"{mu[(high, RANGE[0])]:.3f} / {mu[(high, RANGE[-1])]:.3f}")
    room, pair, side = worst_margin({pair: sizing.code_needed(pair) for pair in PAIRS})
    lines.append(f"worst margin {room:.2f} codes at the {side} end, rsil {pair[0]} / "
                 f"rhigh {pair[1]}")
    lines += ["", "RES corner  code   current avg / L level (uA, 3.3 V)"]
    for corner in ("wcs", "typ", "bcs"):
        average, level_low = sizing.current(corner)
        lines.append(f"res_{corner:<7} {sizing.code_needed((corner, corner)):6.2f}   "
                     f"{average * 1e6:.3f} / {level_low * 1e6:.3f}")
    per_kohm = (sizing.rn_balance(typ, switch=1e3) - sizing.rn_balance(typ) - 1e3) \
        / step
    lines += ["", f"switches: {per_kohm:+.4f} code per kOhm of series switch in every arm path"]
    short = sizing.short_arm_code()
    lines += ["", f"short_rn_arm at rsil {HIGH_PAIR[0]} / rhigh {HIGH_PAIR[1]}: code "
              f"{short:.2f}, {short - CODES:+.2f} beyond the end of the string"]
    if other is not None:
        lines += ["", f"same drawn arms with the {other.end} end term:",
                  "RES corner  code   shift"]
        for corner in ("wcs", "typ", "bcs"):
            pair = (corner, corner)
            code = other.code_needed(pair)
            lines.append(f"res_{corner:<7} {code:6.2f}   {code - sizing.code_needed(pair):+.3f}")
        for pair in (LOW_PAIR, HIGH_PAIR):
            code = other.code_needed(pair)
            lines.append(f"{pair[0]}/{pair[1]:<6} {code:6.2f}   "
                         f"{code - sizing.code_needed(pair):+.3f}")
    return "\n".join(lines)


def drawn_with(sizing, end):
    """The same drawn arms, evaluated with the other end term."""
    return Sizing(sizing.data, end=end, switch_ohm=sizing.switch_ohm,
                  rp_units=sizing.rp_units, rd_units=sizing.rd_units,
                  segment_bars=sizing.segment_bars, segment_length=sizing.segment_length,
                  unit_length=sizing.unit_length)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.sizing")
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--end", default="extracted", choices=("extracted", "card"))
    args = parser.parse_args(argv)
    try:
        sizing = Sizing(StudyData.load(args.data), end=args.end)
        other = drawn_with(sizing, "card" if args.end == "extracted" else "extracted")
        print(report(sizing, other))
    except (StudyError, SizingError, equation.EquationError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
