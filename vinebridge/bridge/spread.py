# ---------------------------------------------------------------------------
# spread.py  process spread of the trimmed bridge, outside CI
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.spread --netlist SPICE [--draws 200] [--jobs 3]
       [--work build/spread] [--out data/process_spread.csv]
python3 -m vinebridge.bridge.spread --plot data/process_spread.csv doc/plots/process_spread.png

Each draw takes the global sheet resistances from the kit's statistical
section res_typ_stat and the mismatch of one sample, both from its seed, and
trims the block at 37.5 degC against the typical master line, once with the
5-bit string alone and once with the 12-bit trim.  Every draw is trimmed
again against a second line, the least-squares line of the typical
corner's own mu after its 12-bit trim.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..study import StudyData, StudyError, line as least_squares
from ..tech import KIT, pdk_root
from . import benches, equation, figures, logic
from .common import LIBRARIES, TYPICAL, VDD, Corner, header
from .schematic import Bridge
from .sizing import CODES, RANGE, Sizing, SizingError

TRIM_TEMP        = 37.5
RES_LIBRARY      = "cornerRES.lib"
STAT_SECTION     = "res_typ_stat"
STAT_LIBRARY     = "resistors_stat.lib"
PLAIN_LIBRARY    = "resistors_mod.lib"
MISMATCH_LIBRARY = "resistors_mod_mismatch.lib"
NORM_SUFFIX      = "_norm"
SHEETS           = ("rsh_rsil", "rsh_rhigh")
PWM_STEPS        = 128                 # 7-bit PWM trim, F_PWM = F_S / 128
LETTER_COARSE    = (-2.5, 2.5)         # after the 5-bit trim, letter section III-A
LETTER_FINE      = (-0.1, 0.2)         # after the 12-bit trim, 3 sigma, same section
MU_AGREEMENT     = 1e-5                # one draw's two decks at 37.5 degC
BENCH            = "spread"
CODE_TABLE       = "codes"
SHEET_TABLE      = "sheets"
EXTENSION        = "extend"
COMMAND          = "python3 -m vinebridge.bridge.spread"
VERSION          = 1                   # of a draw's cached result
SECOND           = "typical_line_"     # columns against the typical extracted line

GAUSS_LINE = re.compile(r"^\.param\s+mc_(\w+)\s*=\s*'gauss\(\s*(\w+)\s*,\s*([^,\s]+)\s*,"
                        r"\s*(\w+)\s*\)'\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class SpreadError(RuntimeError):
    """A draw, a kit file or a data file gives no figure; the message says why."""


# errors that fail one draw
RUN_ERRORS = (SpreadError, benches.BenchError, figures.FigureError, equation.EquationError,
              logic.LogicError, OSError)


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SpreadError(f"{where}: {value!r} is not a finite number")
    return float(value)


# ---------------------------------------------------------------- kit files
def kit_models(kit=KIT):
    """The ngspice model folder of the kit."""
    try:
        root = pdk_root().parent
    except FileNotFoundError as error:
        raise SpreadError(str(error)) from None
    folder = root / kit / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no ngspice models of kit '{kit}'")
    return folder


def section_lines(text, section, where=RES_LIBRARY):
    """(line number, stripped line) of one .LIB section, without its ends."""
    lines = text.splitlines()
    begin = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\s*\.endl(\s+{re.escape(section)})?\s*$", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if begin.match(line)]
    if len(starts) != 1:
        raise SpreadError(f"{where}: {len(starts)} sections {section}, expected one")
    found = []
    for index in range(starts[0] + 1, len(lines)):
        if end.match(lines[index]):
            return found
        found.append((index + 1, lines[index].strip()))
    raise SpreadError(f"{where}: section {section} has no .ENDL")


def norm_parameters(text, section=STAT_SECTION, where=RES_LIBRARY):
    """{name: value} of the section's _norm parameters.  The section must
    include the statistical library and then the plain models, which the
    draw header replaces with the mismatch models; any other line fails."""
    parameters = {}
    includes = []
    for number, line in section_lines(text, section, where):
        if not line or line.startswith("*"):
            continue
        if match := PARAM_LINE.match(line):
            name, value = match.groups()
            if not name.endswith(NORM_SUFFIX):
                raise SpreadError(f"{where} line {number}: {name} is not a {NORM_SUFFIX} "
                                  "parameter")
            parameters[name] = spice.number(value, f"{where} line {number}", SpreadError)
        elif match := INCLUDE_LINE.match(line):
            includes.append(match.group(1))
        else:
            raise SpreadError(f"{where} line {number}: '{line}' is not read")
    if includes != [STAT_LIBRARY, PLAIN_LIBRARY]:
        raise SpreadError(f"{where}: section {section} includes {includes}, expected "
                          f"{[STAT_LIBRARY, PLAIN_LIBRARY]}")
    missing = [name for name in SHEETS if name + NORM_SUFFIX not in parameters]
    if missing:
        raise SpreadError(f"{where}: section {section} sets no "
                          f"{', '.join(name + NORM_SUFFIX for name in missing)}")
    return parameters


def relative_sigmas(text, where=STAT_LIBRARY):
    """{parameter: relative sigma} of the statistical library's gauss draws."""
    assigned = {}
    for line in text.splitlines():
        if match := PARAM_LINE.match(line.strip()):
            assigned[match.group(1).lower()] = match.group(2)
    sigmas = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = GAUSS_LINE.match(line.strip())
        if not match:
            continue
        name, nominal, variation, count = match.groups()
        if nominal.lower() != name.lower() + NORM_SUFFIX:
            raise SpreadError(f"{where} line {number}: mc_{name} is drawn around {nominal}")
        divisor = assigned.get(count.lower(), count)
        sigmas[name] = (spice.number(variation, f"{where} line {number}", SpreadError)
                        / spice.number(divisor, f"{where} line {number}", SpreadError))
    missing = [name for name in SHEETS if name not in sigmas]
    if missing:
        raise SpreadError(f"{where}: no gauss draw of {', '.join(missing)}")
    return sigmas


def read_kit(kit=KIT):
    """The res_typ_stat nominals and the library's relative sigmas."""
    models = kit_models(kit)
    texts = {}
    for name in (RES_LIBRARY, STAT_LIBRARY):
        try:
            texts[name] = (models / name).read_text()
        except OSError as error:
            raise SpreadError(f"{models / name}: {error}") from None
    return norm_parameters(texts[RES_LIBRARY]), relative_sigmas(texts[STAT_LIBRARY])


def probe_node(sheet):
    return "probe_" + sheet


def probe_lines():
    return [f"B{probe_node(sheet)} {probe_node(sheet)} 0 V = {{{sheet}}}" for sheet in SHEETS]


def draw_header(folder, seed, kit=KIT, temp=TRIM_TEMP, vdd=VDD, name="header.spice"):
    """Models of one draw: MOS at tt with mismatch, the global sheets drawn
    by the kit's statistical library around the res_typ_stat nominals, the
    resistor models with mismatch, and a probe node for each drawn sheet."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpreadError(f"seed: {seed!r} is not a whole number from 1")
    models = kit_models(kit)
    try:
        text = (models / RES_LIBRARY).read_text()
    except OSError as error:
        raise SpreadError(f"{models / RES_LIBRARY}: {error}") from None
    parameters = norm_parameters(text)
    corner = Corner("tt", "typ", vdd, temp)

    lines = [f"* process-spread draw {seed}: {STAT_SECTION} sheets with mismatch"]
    for library, section in LIBRARIES:
        if library != RES_LIBRARY:
            lines.append(f".lib {models / library} {section.format(**corner.__dict__)}_mismatch")
    lines += [".param " + " ".join(f"{key}={value:.12g}" for key, value in parameters.items()),
              f".include {models / STAT_LIBRARY}",
              f".include {models / MISMATCH_LIBRARY}",
              f".lib {models / 'cornerDIO.lib'} dio_tt",
              f".option seed={seed}",
              f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    lines += probe_lines()
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


# ---------------------------------------------------------------- trim arithmetic
def _mus(mus, where):
    if not isinstance(mus, Mapping) or len(mus) < 2:
        raise SpreadError(f"{where}: mu at two or more codes is needed")
    codes = sorted(mus)
    if any(isinstance(code, bool) or not isinstance(code, int) for code in codes) \
            or codes != list(range(codes[0], codes[-1] + 1)):
        raise SpreadError(f"{where}: codes {codes} are not a run of whole codes")
    values = {code: _finite(mus[code], f"{where} code {code}") for code in codes}
    if any(values[code + 1] <= values[code] for code in codes[:-1]):
        raise SpreadError(f"{where}: mu does not rise with the code")
    return values


def target_mu(line, temp=TRIM_TEMP):
    offset, slope = line
    return _finite(offset, "offset") + _finite(slope, "slope") * _finite(temp, "temp")


@dataclass(frozen=True)
class Coarse:
    code: int
    saturated: bool


def coarse_code(mus, target):
    """The code whose mu is nearest the target; saturated when the target
    lies beyond either end of the string."""
    values = _mus(mus, "pwm 0")
    target = _finite(target, "target")
    code = min(values, key=lambda code: (abs(values[code] - target), code))
    saturated = not values[min(values)] <= target <= values[max(values)]
    return Coarse(code, saturated)


@dataclass(frozen=True)
class Fine:
    code: int
    duty: float
    bracketed: bool


def pwm_steps(pwm0, pwm1, target):
    """mu by code with pwm at 0, the rise of each code with pwm at 1, and the
    target, each checked."""
    low = _mus(pwm0, "pwm 0")
    high = _finite_map(pwm1, "pwm 1")
    target = _finite(target, "target")
    if set(high) != set(low):
        raise SpreadError(f"codes {sorted(high)} with pwm 1 differ from {sorted(low)} "
                          "with pwm 0")
    rises = {}
    for code in low:
        rises[code] = high[code] - low[code]
        if rises[code] <= 0:
            raise SpreadError(f"code {code}: pwm 1 does not raise mu "
                              f"({low[code]:.6g} to {high[code]:.6g})")
    return low, rises, target


def fine_trim(pwm0, pwm1, target):
    """The code c whose mu with pwm at 0 and at 1 brackets the target, and
    the duty d = (target - mu0) / (mu1 - mu0).  Where two codes bracket it
    the duty nearer one half is taken; where none does (beyond an end of the
    string, or in a gap between mu(c, pwm 1) and mu(c + 1, pwm 0)) the code
    nearest in duty is taken with its duty held to 0 or 1."""
    low, rises, target = pwm_steps(pwm0, pwm1, target)
    duties = {code: (target - low[code]) / step for code, step in rises.items()}
    inside = [code for code, duty in duties.items() if 0 <= duty <= 1]
    if inside:
        code = min(inside, key=lambda code: (abs(duties[code] - 0.5), code))
        return Fine(code, duties[code], True)

    def outside(code):
        return max(-duties[code], duties[code] - 1)

    code = min(duties, key=lambda code: (outside(code), code))
    return Fine(code, min(max(duties[code], 0.0), 1.0), False)


def _finite_map(values, where):
    if not isinstance(values, Mapping) or not values:
        raise SpreadError(f"{where}: no values")
    return {key: _finite(value, f"{where} {key}") for key, value in values.items()}


def grid_trim(pwm0, pwm1, target, steps=PWM_STEPS):
    """The 12-bit setting nearest the target: code c with pwm at 1 for k of
    every steps periods, k from 0 to steps - 1, so that the top of one code
    is the next code at k = 0.  Gives (code, k / steps)."""
    low, rises, target = pwm_steps(pwm0, pwm1, target)
    best = None
    for code, step in rises.items():
        share = min(max(round((target - low[code]) / step * steps), 0), steps - 1)
        distance = abs(low[code] + share / steps * step - target)
        if best is None or distance < best[0]:
            best = (distance, code, share / steps)
    return best[1], best[2]


def mixed(duty, pwm0, pwm1):
    """mu over temperature with pwm at 1 for the share duty of the time.
    With outp and outn held, Ierr is linear in every arm's conductance and
    the Rp levels alone set Ierr,L - Ierr,H, so mu is linear in the time
    average of the Rn conductance and the two settings mix as (1 - d, d)."""
    duty = _finite(duty, "duty")
    if not 0 <= duty <= 1:
        raise SpreadError(f"duty: {duty} is not between 0 and 1")
    if len(pwm0) != len(pwm1) or not pwm0:
        raise SpreadError(f"{len(pwm0)} values with pwm 0 against {len(pwm1)} with pwm 1")
    return [(1 - duty) * _finite(low, "pwm 0") + duty * _finite(high, "pwm 1")
            for low, high in zip(pwm0, pwm1)]


def errors_degc(temps, mus, line):
    """Signed error (mu - line(T)) / slope at each temperature, in degC."""
    offset, slope = _finite(line[0], "offset"), _finite(line[1], "slope")
    if slope == 0:
        raise SpreadError("slope: zero gives no temperature")
    if len(temps) != len(mus) or not temps:
        raise SpreadError(f"{len(temps)} temperatures against {len(mus)} values of mu")
    return [(_finite(mu, "mu") - offset - slope * _finite(temp, "temp")) / slope
            for temp, mu in zip(temps, mus)]


def worst_error(errors):
    """The signed error of largest magnitude, the first of equals."""
    values = [_finite(error, "error") for error in errors]
    if not values:
        raise SpreadError("errors: none")
    return max(values, key=abs)


def fitted_line(temps, mus):
    """Least-squares offset and slope of mu over the temperatures."""
    if len(temps) != len(mus) or len(temps) < 2:
        raise SpreadError(f"{len(temps)} temperatures against {len(mus)} values of mu, "
                          "a line needs two or more of each")
    points = [(_finite(temp, "temp"), _finite(mu, "mu")) for temp, mu in zip(temps, mus)]
    try:
        offset, slope, _ = least_squares(points)
    except StudyError as error:
        raise SpreadError(str(error)) from None
    if slope == 0:
        raise SpreadError("line: zero slope gives no temperature")
    return offset, slope


def count_outside(draws, bounds):
    """Draws of {seed: errors} with any error below or above the bounds.
    Each draw's least and greatest are taken, not its worst, because the
    letter's bounds are not symmetric."""
    low, high = (_finite(bound, "bound") for bound in bounds)
    if not low < high:
        raise SpreadError(f"bounds: {low} is not below {high}")
    if not isinstance(draws, Mapping) or not draws:
        raise SpreadError("draws: none")
    count = 0
    for seed, errors in draws.items():
        values = [_finite(error, f"draw {seed}") for error in errors]
        if not values:
            raise SpreadError(f"draw {seed}: no errors")
        count += min(values) < low or max(values) > high
    return count


# ---------------------------------------------------------------- statistics
@dataclass(frozen=True)
class Spread:
    means: list
    sigmas: list
    low: float               # least mean - 3 sigma over the range
    low_temp: float
    high: float              # greatest mean + 3 sigma
    high_temp: float
    worst: float             # largest |error| of any draw
    worst_seed: int
    worst_temp: float
    least: float             # over every draw and temperature
    greatest: float


def spread(temps, draws):
    """Statistics of {seed: errors at temps} over the draws."""
    temps = [_finite(temp, "temp") for temp in temps]
    if not isinstance(draws, Mapping) or len(draws) < 2:
        raise SpreadError("draws: two or more are needed for a sigma")
    rows = {}
    for seed, errors in draws.items():
        errors = [_finite(error, f"draw {seed}") for error in errors]
        if len(errors) != len(temps):
            raise SpreadError(f"draw {seed}: {len(errors)} errors for {len(temps)} "
                              "temperatures")
        rows[seed] = errors
    columns = list(zip(*rows.values()))
    means = [statistics.fmean(column) for column in columns]
    sigmas = [statistics.stdev(column) for column in columns]
    lows = [mean - 3 * sigma for mean, sigma in zip(means, sigmas)]
    highs = [mean + 3 * sigma for mean, sigma in zip(means, sigmas)]
    low = min(range(len(temps)), key=lows.__getitem__)
    high = max(range(len(temps)), key=highs.__getitem__)
    seed = min(rows, key=lambda seed: (-max(map(abs, rows[seed])), seed))
    at = max(range(len(temps)), key=lambda index: abs(rows[seed][index]))
    every = [error for errors in rows.values() for error in errors]
    return Spread(means, sigmas, lows[low], temps[low], highs[high], temps[high],
                  rows[seed][at], seed, temps[at], min(every), max(every))


def sheet_statistics(values):
    """Mean and sample sigma of a list of drawn sheets."""
    values = [_finite(value, "sheet") for value in values]
    if len(values) < 2:
        raise SpreadError("sheets: two or more draws are needed for a sigma")
    return statistics.fmean(values), statistics.stdev(values)


# ---------------------------------------------------------------- decks
@dataclass(frozen=True)
class Shared:
    """What every draw of one netlist reads: the sizing, the circuit of the
    nodeset and the netlist without capacitors."""
    netlist: Path
    dc_netlist: Path
    sizing: Sizing
    bridge: Bridge
    line: tuple


class DrawRunner(benches.Runner):
    def __init__(self, setting, shared, bench=BENCH):
        super().__init__(setting, bench)
        self._sizing = shared.sizing
        self._bridge = shared.bridge
        self._dc_netlist = shared.dc_netlist


def prepare(netlist, work):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SpreadError(f"{netlist}: no such netlist")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    dc_netlist = work / benches.DC_NETLIST
    dc_netlist.write_text(benches.without_capacitors(netlist.read_text()))
    try:
        sizing = Sizing(StudyData.load())
    except (StudyError, SizingError) as error:
        raise SpreadError(f"sizing: {error}") from None
    return Shared(netlist, dc_netlist, sizing, Bridge(sizing), benches.design_line(sizing))


def sheet_write():
    return f"wrdata {SHEET_TABLE}.txt " + " ".join(f"v({probe_node(sheet)})" for sheet in SHEETS)


def code_control():
    """Every code at the four levels, 37.5 degC."""
    return [*benches.sweep_codes(CODE_TABLE, 0, CODES, levels=4), sheet_write()]


def temperature_control(codes):
    """The four levels over the range at each code.  The code source is
    altered between sweeps; alter changes no parameter, so the drawn values
    stay those of the deck's parse."""
    control = []
    for index, code in enumerate(codes):
        if index:
            control.append(f"alter vcode dc = {code}")
        control += benches.sweep_temps(f"temps_{code}", RANGE, levels=4)
    return control + [sheet_write()]


def read_sheets(path):
    """{sheet: drawn value} from the probe table; every row must agree."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path.name}: ngspice wrote no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpreadError(f"{path.name}: no rows")
    names = lines[0]
    values = {}
    for sheet in SHEETS:
        column = f"v({probe_node(sheet)})"
        if column not in names:
            raise SpreadError(f"{path.name}: no column {column}")
        index = names.index(column)
        found = set()
        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != len(names):
                raise SpreadError(f"{path.name} line {number}: {len(fields)} fields for "
                                  f"{len(names)} columns")
            found.add(spice.number(fields[index], f"{path.name} line {number}", SpreadError))
        if len(found) != 1:
            raise SpreadError(f"{path.name}: {sheet} takes {len(found)} values in one deck")
        values[sheet] = found.pop()
    return values


def typical_header(folder, name="header.spice"):
    """The typical corner without draws, with the same probes."""
    path = header(folder, TYPICAL, name=name)
    path.write_text(path.read_text() + "\n".join(probe_lines()) + "\n")
    return path


def run_draw(shared, seed, folder):
    """One draw, or the typical corner for seed None: the code sweep, then
    the temperature sweeps at the codes that the two trims pick.  Gives the
    draw's raw values, from which evaluate takes its figures."""
    started = time.monotonic()
    folder = Path(folder)
    path = typical_header(folder) if seed is None else draw_header(folder, seed)
    setting = benches.Setting(path, shared.netlist, folder, VDD, TRIM_TEMP)
    runner = DrawRunner(setting, shared)
    target = target_mu(shared.line)

    # every code at 37.5 degC
    deck, _ = runner.run(code_control(), start=benches.Start(code=0))
    pwm0, pwm1 = (balance.mus for balance in
                  benches.read_balance(deck / f"{CODE_TABLE}.txt", 0, CODES, 4))
    sheets = read_sheets(deck / f"{SHEET_TABLE}.txt")
    coarse = coarse_code(pwm0, target)
    fine = fine_trim(pwm0, pwm1, target)
    grid_code, _ = grid_trim(pwm0, pwm1, target)

    # the range at those codes
    codes = sorted({coarse.code, fine.code, grid_code}
                   | ({fine.code + 1} if fine.code < CODES else set()))
    over_range = range_sweeps(runner, seed, codes, sheets, pwm0, pwm1)
    return {"seed": seed, "sheets": sheets,
            "pwm0": [pwm0[code] for code in range(CODES + 1)],
            "pwm1": [pwm1[code] for code in range(CODES + 1)],
            "range": {str(code): values for code, values in over_range.items()},
            "seconds": time.monotonic() - started}


def range_sweeps(runner, seed, codes, sheets, pwm0, pwm1):
    """The four levels over the range at each code, in one deck.  The deck
    must draw the same sheets as the code sweep and give the same mu at
    37.5 degC."""
    deck, _ = runner.run(temperature_control(codes), start=benches.Start(code=codes[0]))
    again = read_sheets(deck / f"{SHEET_TABLE}.txt")
    if again != sheets:
        raise SpreadError(f"draw {seed}: the temperature deck drew {again}, the code deck "
                          f"{sheets}")
    trim_index = RANGE.index(TRIM_TEMP)
    over_range = {}
    for code in codes:
        table = benches.read_table(deck / f"temps_{code}.txt")
        over_range[code] = benches.level_pairs(table, len(RANGE), 4)
        for pwm, found in enumerate(over_range[code]):
            expected = (pwm0, pwm1)[pwm][code]
            if abs(found[trim_index] - expected) > MU_AGREEMENT:
                raise SpreadError(f"draw {seed}: mu at code {code}, pwm {pwm} is "
                                  f"{found[trim_index]:.8f} over the range and {expected:.8f} "
                                  f"in the code sweep at {TRIM_TEMP:g} degC")
    return over_range


def extend_draw(shared, raw, codes, folder):
    """A cached draw with the range also swept at codes, in a deck of its
    own.  The header is written again from the seed, so the deck draws the
    same values, and range_sweeps holds it to the cached code sweep."""
    started = time.monotonic()
    seed = raw["seed"]
    folder = Path(folder)
    path = typical_header(folder) if seed is None else draw_header(folder, seed)
    setting = benches.Setting(path, shared.netlist, folder, VDD, TRIM_TEMP)
    runner = DrawRunner(setting, shared, EXTENSION)
    pwm0, pwm1 = dict(enumerate(raw["pwm0"])), dict(enumerate(raw["pwm1"]))
    added = range_sweeps(runner, seed, sorted(codes), raw["sheets"], pwm0, pwm1)
    extended = dict(raw, range={**raw["range"],
                                **{str(code): values for code, values in added.items()}})
    return extended, time.monotonic() - started


def _parsed(raw):
    try:
        pwm0 = dict(enumerate(raw["pwm0"]))
        pwm1 = dict(enumerate(raw["pwm1"]))
        over_range = {int(code): values for code, values in raw["range"].items()}
        sheets = {sheet: raw["sheets"][sheet] for sheet in SHEETS}
        seed = raw["seed"]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SpreadError(f"raw values: {error!r} is missing or garbled") from None
    return seed, sheets, pwm0, pwm1, over_range


def _sweep(seed, over_range, code, pwm):
    if code not in over_range:
        raise SpreadError(f"draw {seed}: no sweep over the range at code {code}")
    try:
        return over_range[code][pwm]
    except (IndexError, KeyError, TypeError) as error:
        raise SpreadError(f"draw {seed}: sweep at code {code}: {error!r}") from None


def trim_codes(raw, line):
    """The codes whose sweeps over the range the three trims against line
    read."""
    _, _, pwm0, pwm1, _ = _parsed(raw)
    target = target_mu(line)
    grid_code, _ = grid_trim(pwm0, pwm1, target)
    return {coarse_code(pwm0, target).code, fine_trim(pwm0, pwm1, target).code, grid_code}


def typical_line(raw, line):
    """The least-squares line over the range of the typical corner's own
    mu after the 12-bit trim against line."""
    seed, _, pwm0, pwm1, over_range = _parsed(raw)
    fine = fine_trim(pwm0, pwm1, target_mu(line))
    mus = mixed(fine.duty, _sweep(seed, over_range, fine.code, 0),
                _sweep(seed, over_range, fine.code, 1))
    return fitted_line(RANGE, mus)


def evaluate(raw, line, second=None):
    """The figures of one draw from its raw values, trimmed against line
    and, given a second line, again against that with SECOND before the
    names."""
    seed, sheets, pwm0, pwm1, over_range = _parsed(raw)
    result = {"seed": seed, **sheets, **_trims(seed, pwm0, pwm1, over_range, line)}
    if second is not None:
        result.update({SECOND + key: value for key, value
                       in _trims(seed, pwm0, pwm1, over_range, second).items()})
    return result


def _trims(seed, pwm0, pwm1, over_range, line):
    target = target_mu(line)
    coarse = coarse_code(pwm0, target)
    fine = fine_trim(pwm0, pwm1, target)
    grid_code, grid_duty = grid_trim(pwm0, pwm1, target)

    def sweep(code, pwm):
        return _sweep(seed, over_range, code, pwm)

    bit5 = errors_degc(RANGE, sweep(coarse.code, 0), line)
    bit12 = errors_degc(RANGE, mixed(fine.duty, sweep(fine.code, 0), sweep(fine.code, 1)), line)
    grid = errors_degc(RANGE, mixed(grid_duty, sweep(grid_code, 0), sweep(grid_code, 1)), line)
    return {
        "bit5_code": coarse.code, "bit5_saturated": int(coarse.saturated),
        "bit5_mu": pwm0[coarse.code], "bit5_errors": bit5, "bit5_worst": worst_error(bit5),
        "bit12_code": fine.code, "bit12_bracketed": int(fine.bracketed),
        "mu_pwm0": pwm0[fine.code], "mu_pwm1": pwm1[fine.code],
        "bit12_duty": fine.duty, "bit12_errors": bit12, "bit12_worst": worst_error(bit12),
        "grid_code": grid_code, "grid_duty": grid_duty, "grid_errors": grid,
        "grid_worst": worst_error(grid),
    }


# ---------------------------------------------------------------- data file
ERROR_SETS = ("bit5", "bit12", "grid")
TRIM_COLUMNS = ["bit5_code", "bit5_saturated", "bit5_mu",
                *(f"bit5_error_{temp:g}" for temp in RANGE), "bit5_worst",
                "bit12_code", "bit12_bracketed", "mu_pwm0", "mu_pwm1", "bit12_duty",
                *(f"bit12_error_{temp:g}" for temp in RANGE), "bit12_worst",
                "grid_code", "grid_duty", *(f"grid_error_{temp:g}" for temp in RANGE),
                "grid_worst"]
TRIM_WHOLE = ("bit5_code", "bit5_saturated", "bit12_code", "bit12_bracketed", "grid_code")
COLUMNS = ["seed", *SHEETS, *TRIM_COLUMNS, *(SECOND + column for column in TRIM_COLUMNS)]
WHOLE_COLUMNS = ("seed", *TRIM_WHOLE, *(SECOND + column for column in TRIM_WHOLE))
TITLE = "# process_spread.csv"
SECOND_TITLE = "# typical extracted line"


def flatten(result):
    row = dict(result)
    for prefix in ("", SECOND):
        for name in ERROR_SETS:
            for temp, error in zip(RANGE, row.pop(f"{prefix}{name}_errors")):
                row[f"{prefix}{name}_error_{temp:g}"] = error
    return {column: row[column] for column in COLUMNS}


def write_data(path, results, command, netlist, line, kit_values, typical, second):
    norms, sigmas = kit_values
    lines = [f"{TITLE}  generated by `{command}`, do not edit",
             f"# netlist {netlist}, {VDD:g} V, MOS tt with mismatch, resistor mismatch, "
             f"sheets drawn by {STAT_SECTION}, seeds {results[0]['seed']} to "
             f"{results[-1]['seed']}",
             f"# master line mu = {line[0]:.9g} {line[1]:+.9g} T, target at "
             f"{TRIM_TEMP:g} degC {target_mu(line):.9g}",
             "# library " + ", ".join(f"{sheet} {norms[sheet + NORM_SUFFIX]:g} Ohm/sq sigma "
                                      f"{100 * sigmas[sheet]:.3g} %" for sheet in SHEETS),
             f"# typical corner without draws: 5-bit code {typical['bit5_code']} worst "
             f"{typical['bit5_worst']:+.4f} degC, 12-bit code {typical['bit12_code']} duty "
             f"{typical['bit12_duty']:.4f} worst {typical['bit12_worst']:+.4f} degC, errors "
             + " ".join(f"{error:+.4f}" for error in typical["bit12_errors"]),
             "# errors in degC, (mu - line(T)) / slope",
             f"{SECOND_TITLE} mu = {second[0]:.9g} {second[1]:+.9g} T, least squares of the "
             f"typical corner's 12-bit mu, target at {TRIM_TEMP:g} degC "
             f"{target_mu(second):.9g}, slope {100 * (second[1] / line[1] - 1):+.3f} % "
             f"against the master line, columns {SECOND}* against it",
             f"#   typical corner against it: 5-bit code {typical[SECOND + 'bit5_code']} worst "
             f"{typical[SECOND + 'bit5_worst']:+.4f} degC, 12-bit code "
             f"{typical[SECOND + 'bit12_code']} duty {typical[SECOND + 'bit12_duty']:.4f} "
             f"worst {typical[SECOND + 'bit12_worst']:+.4f} degC, errors "
             + " ".join(f"{error:+.4f}" for error in typical[SECOND + "bit12_errors"])]
    buffer = []
    writer = csv.writer(_Lines(buffer), lineterminator="")
    writer.writerow(COLUMNS)
    for result in results:
        row = flatten(result)
        writer.writerow([str(row[column]) if column in WHOLE_COLUMNS else f"{row[column]:.9g}"
                         for column in COLUMNS])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines + buffer) + "\n")


class _Lines:
    def __init__(self, lines):
        self.lines = lines

    def write(self, text):
        self.lines.append(text)


def read_data(path):
    """The draws of a data file, each a dict of numbers; a garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpreadError(f"{path}: {error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(TITLE):
        raise SpreadError(f"{path}: first line is not the generator's title")
    body = [line for line in lines if not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or rows[0] != COLUMNS:
        raise SpreadError(f"{path}: the column line is not {','.join(COLUMNS)}")
    draws = []
    seeds = set()
    for number, fields in enumerate(rows[1:], 2):
        where = f"{path.name} row {number}"
        if len(fields) != len(COLUMNS):
            raise SpreadError(f"{where}: {len(fields)} fields for {len(COLUMNS)} columns")
        row = {}
        for column, field in zip(COLUMNS, fields):
            value = spice.number(field, f"{where} {column}", SpreadError)
            if column in WHOLE_COLUMNS:
                if value != int(value):
                    raise SpreadError(f"{where} {column}: '{field}' is not a whole number")
                value = int(value)
            row[column] = value
        if row["seed"] in seeds:
            raise SpreadError(f"{where}: seed {row['seed']} appears twice")
        seeds.add(row["seed"])
        draws.append(row)
    if len(draws) < 2:
        raise SpreadError(f"{path}: {len(draws)} draws, two or more are needed")
    return draws


def errors_of(draws, name):
    return {row["seed"]: [row[f"{name}_error_{temp:g}"] for temp in RANGE] for row in draws}


# ---------------------------------------------------------------- report
def report(draws, kit_values):
    norms, sigmas = kit_values
    lines = [f"{len(draws)} draws", "",
             "sheet        mean      library   sigma     library"]
    for sheet in SHEETS:
        mean, sigma = sheet_statistics([row[sheet] for row in draws])
        nominal = norms[sheet + NORM_SUFFIX]
        lines.append(f"{sheet:<12} {mean:<9.5g} {nominal:<9.5g} {100 * sigma / mean:<6.3f} %  "
                     f"{100 * sigmas[sheet]:.3f} %")

    lines += error_block(draws, "")
    outside = count_outside(errors_of(draws, "bit5"), LETTER_COARSE)
    lines += ["", f"5-bit draws outside +-2.5 degC: {outside} of {len(draws)}",
              "12-bit draws with no bracketing code: "
              f"{sum(1 for row in draws if not row['bit12_bracketed'])}",
              f"5-bit draws saturated: {sum(row['bit5_saturated'] for row in draws)}"]

    lines += ["", "against the typical extracted line"]
    lines += error_block(draws, SECOND)
    outside = count_outside(errors_of(draws, SECOND + "bit5"), LETTER_COARSE)
    lines += ["", f"5-bit draws outside +-2.5 degC: {outside} of {len(draws)}",
              "12-bit draws with no bracketing code: "
              f"{sum(1 for row in draws if not row[SECOND + 'bit12_bracketed'])}",
              f"5-bit draws saturated: {sum(row[SECOND + 'bit5_saturated'] for row in draws)}"]

    low, high = LETTER_FINE
    lines += ["", f"12-bit draws outside {high:+g} / {low:+g} degC   exact duty   k/128"]
    for title, prefix in (("master line", ""), ("typical extracted line", SECOND)):
        counts = [count_outside(errors_of(draws, prefix + name), LETTER_FINE)
                  for name in ("bit12", "grid")]
        lines.append(f"{title:<33} {counts[0]:>10}   {counts[1]:>5}   of {len(draws)}")
    return "\n".join(lines)


LABELS = {"bit5": "5-bit", "bit12": "12-bit", "grid": "12-bit, k/128"}
BOUNDS = {"bit5": LETTER_COARSE, "bit12": LETTER_FINE, "grid": LETTER_FINE}


def error_block(draws, prefix):
    """Report lines of the three trims' statistics, columns named with
    prefix."""
    results = {name: spread(RANGE, errors_of(draws, prefix + name)) for name in ERROR_SETS}
    lines = ["", "trim            mean - 3 sigma     mean + 3 sigma     least     greatest  "
             "worst draw                  letter"]
    for name, result in results.items():
        low, high = BOUNDS[name]
        lines.append(f"{LABELS[name]:<15} {result.low:+8.4f} at {result.low_temp:<5g} "
                     f"{result.high:+8.4f} at {result.high_temp:<5g} {result.least:+8.4f}  "
                     f"{result.greatest:+8.4f}  {result.worst:+8.4f} "
                     f"(seed {result.worst_seed}, {result.worst_temp:g} degC)  "
                     f"{low:+g} / {high:+g}")
    lines += ["", "temp    " + "".join(f"{LABELS[name] + ' mean, sigma':<24}"
                                       for name in ERROR_SETS)]
    for index, temp in enumerate(RANGE):
        lines.append(f"{temp:<7g} " + "".join(
            f"{results[name].means[index]:+9.4f} {results[name].sigmas[index]:8.4f}      "
            for name in ERROR_SETS))
    return lines


def plot(draws, png, command):
    """Histograms of the draws' worst errors after both trims, with the
    letter's bounds, and after the 12-bit trim against the typical
    extracted line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (coarse, fine) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    coarse.hist([row["bit5_worst"] for row in draws], bins=24, color="tab:blue")
    for bound in LETTER_COARSE:
        coarse.axvline(bound, color="tab:red", linestyle="--")
    coarse.set_title("5-bit trim", fontsize=10)
    coarse.set_xlabel("worst error over 27.5 to 47.5 degC (degC)", fontsize=8)
    coarse.set_ylabel("draws", fontsize=8)

    fine.hist([[row["bit12_worst"] for row in draws], [row["grid_worst"] for row in draws],
               [row[SECOND + "bit12_worst"] for row in draws]],
              bins=36, histtype="step", color=["tab:blue", "tab:green", "tab:orange"],
              label=["exact duty, master line", "duty k/128, master line",
                     "exact duty, typical\nextracted line"])
    for bound in LETTER_FINE:
        fine.axvline(bound, color="tab:red", linestyle="--")
    fine.set_title("12-bit trim", fontsize=10)
    fine.set_xlabel("worst error over 27.5 to 47.5 degC (degC)", fontsize=8)
    fine.legend(fontsize=7)
    for axis in (coarse, fine):
        axis.tick_params(labelsize=7)
    figure.suptitle(f"{len(draws)} draws, dashed: the letter's bounds.  {command}", fontsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------- command
def netlist_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cached(folder, seed, digest):
    """A finished draw of the same seed and netlist, or None."""
    path = Path(folder) / "result.json"
    if not path.is_file():
        return None
    try:
        saved = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if saved.get("version") != VERSION or saved.get("digest") != digest \
            or saved.get("result", {}).get("seed") != seed:
        return None
    return saved["result"]


def run_study(netlist, seeds, jobs, work):
    """Raw values of the typical corner and of every draw, each run once:
    a draw already finished on the same netlist is read back."""
    shared = prepare(netlist, work)
    digest = netlist_digest(shared.netlist)
    failures = []

    def one(seed):
        folder = Path(work) / ("typical" if seed is None else f"draw_{seed}")
        found = cached(folder, seed, digest)
        if found is not None:
            return found
        try:
            raw = run_draw(shared, seed, folder)
            result = evaluate(raw, shared.line)
        except RUN_ERRORS as error:
            failures.append(f"draw {seed}: {error}")
            return None
        (folder / "result.json").write_text(json.dumps(
            {"version": VERSION, "digest": digest, "result": raw}))
        print(f"draw {seed}: {raw['seconds']:.1f} s, 5-bit code {result['bit5_code']} "
              f"worst {result['bit5_worst']:+.3f} degC, 12-bit code {result['bit12_code']} "
              f"duty {result['bit12_duty']:.3f} worst {result['bit12_worst']:+.4f} degC",
              file=sys.stderr, flush=True)
        return raw

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        raws = list(pool.map(one, [None, *seeds]))
    if failures:
        raise SpreadError("; ".join(failures))

    # sweeps that the second line's trims need
    second = typical_line(raws[0], shared.line)

    def extend(raw):
        folder = Path(work) / ("typical" if raw["seed"] is None else f"draw_{raw['seed']}")
        codes = trim_codes(raw, second) - {int(code) for code in raw["range"]}
        if not codes:
            return raw
        try:
            extended, seconds = extend_draw(shared, raw, codes, folder)
        except RUN_ERRORS as error:
            failures.append(f"draw {raw['seed']}: {error}")
            return None
        (folder / "result.json").write_text(json.dumps(
            {"version": VERSION, "digest": digest, "result": extended}))
        print(f"draw {raw['seed']}: range swept again at codes {sorted(codes)} for the "
              f"typical extracted line, {seconds:.1f} s", file=sys.stderr, flush=True)
        return extended

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        raws = list(pool.map(extend, raws))
    if failures:
        raise SpreadError("; ".join(failures))
    return shared, raws[0], raws[1:], second


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", help="the extracted block netlist")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--first", type=int, default=1, help="seed of the first draw")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/spread")
    parser.add_argument("--out", help="data file of the draws")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"),
                        help="statistics and histogram of a data file")
    args = parser.parse_args(argv)
    try:
        kit_values = read_kit()
        if args.plot:
            data, png = args.plot
            draws = read_data(data)
            print(report(draws, kit_values))
            plot(draws, png, f"{COMMAND} --plot {data} {png}")
            return 0
        if not args.netlist or not args.out:
            raise SpreadError("--netlist and --out are needed for a run")
        if args.draws < 2 or args.first < 1 or args.jobs < 1:
            raise SpreadError("a run needs two or more draws from seed 1 up and one job "
                              "or more")
        started = time.monotonic()
        seeds = list(range(args.first, args.first + args.draws))
        shared, typical, raws, second = run_study(args.netlist, seeds, args.jobs, args.work)
        command = (f"{COMMAND} --netlist {args.netlist} --draws {args.draws}"
                   + (f" --first {args.first}" if args.first != 1 else "")
                   + f" --jobs {args.jobs} --work {args.work} --out {args.out}")
        results = [evaluate(raw, shared.line, second) for raw in raws]
        write_data(args.out, results, command, args.netlist, shared.line, kit_values,
                   evaluate(typical, shared.line, second), second)
        print(report(read_data(args.out), kit_values))
        seconds = [raw["seconds"] for raw in raws]
        print(f"{len(raws)} draws and the typical corner in {time.monotonic() - started:.0f} s "
              f"on {args.jobs} jobs; one draw {statistics.fmean(seconds):.1f} s on average, "
              f"{min(seconds):.1f} to {max(seconds):.1f} s")
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
