# ---------------------------------------------------------------------------
# benches.py  DC benches of the wheatstone_bridge block
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.benches BENCH

Run by signoff once for each corner and sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER (models, seed, temperature) and $SIGNOFF_NETLIST (the
block).  Each bench writes its decks, runs ngspice on one thread in a
folder of its own, and prints its figures as "name = value".

The testbench holds outp and outn with ideal sources at half the supply,
or at a fixed voltage.  Every control input is a behavioural source at the
supply times a selector, so nested DC sweeps step the DAC level with the
supply or the temperature.  The trim code is the voltage of one source,
and 32 behavioural sources turn it into the one-hot trim lines.  Code -1
selects no tap, which opens both Rn arms.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..models import CORNERS
from ..study import StudyData, line
from . import equation, figures
from .schematic import NAME, trim_port
from .sizing import CODES, MU_BALANCE, RANGE, Sizing

BENCHES = ("current", "linearity", "trim", "trim_dnl", "supply", "supply_fixed_vcm",
           "power_down", "trimmed_spread", "settling")

SUPPLY_LOW, SUPPLY_HIGH = 2.7, 3.6
FIXED_VCM = 1.65
SLOPE_TEMPS = (32.5, 42.5)           # dmu/dT of the supply benches
HOT_TEMP = 47.5                      # the supply shift there is printed too
SETTLE_EDGES = (40e-6, 80e-6)        # H to L, then L to H; each level held 40 us
SETTLE_END = 120e-6
SETTLE_RISE = 5e-9
SETTLE_STEP = 20e-9                  # transient print step
SETTLE_MAX_STEP = 200e-9             # 3.53 us against 3.54 us at 20 ns, in a quarter the time
HALF_PERIOD = 1 / 32e3 / 2
SHEET_PAIRS = {                      # setting -> (rsil, rhigh) sheet in Ohm/sq, RES corners
    "rsil 6.02 / rhigh 1700": ((6.02, 1700.0), ("bcs", "wcs")),
    "rsil 7.98 / rhigh 1020": ((7.98, 1020.0), ("wcs", "bcs")),
}
PWM_SETTING = "own, pwm 1"
WINDOW = 3                           # codes either side of the predicted balance
RUN_TIMEOUT = 900
COLUMNS = ("i(vp)", "i(vn)", "i(vsupply)")
TIME = "time"
WRDATA_SWEEP = "v-sweep"

# KLU, because Sparse 1.3 did not finish an operating point of the
# extracted block in 300 s, which KLU finds in 3 s.  A 1e15 Ohm shunt on
# every node keeps the matrix regular where a node sits between switches that
# are all open (with no tap selected, code -1, and in power-down): without it
# ngspice fell back to gmin stepping, and on the extracted block the
# power-down operating point failed after 595 s.  The shunts carry a few pA
# at most, against bridge currents of 4 uA and the 10 nA power-down row.
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 klu rshunt=1e15"
# The settling transient integrates with Gear: on the extracted block the
# trapezoidal rule left single samples 3 nA off the settled level, twice the
# 0.1 % band, tens of microseconds after the edge.
TRAN_OPTIONS = OPTIONS + " method=gear"


class BenchError(RuntimeError):
    """A bench cannot give its figure; the message says why."""


# ---------------------------------------------------------------- environment
@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    res: str = "typ"

    @classmethod
    def from_environment(cls, environ=os.environ):
        def value(name):
            text = environ.get(name, "").strip()
            if not text:
                raise BenchError(f"{name}: not set in the environment")
            return text

        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = Path(value(name))
            if not path.is_file():
                raise BenchError(f"{name}: {path} is not a file")
            paths[name] = path
        folder = Path(value("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise BenchError(f"SIGNOFF_DIR: {folder} is not a folder")
        numbers = {name: spice.number(value(name), name, BenchError)
                   for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP")}
        res = value("SIGNOFF_RES")
        if res not in CORNERS:
            raise BenchError(f"SIGNOFF_RES: '{res}' is not one of {', '.join(CORNERS)}")
        return cls(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], folder,
                   numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"], res)


# ---------------------------------------------------------------- decks
def deck(setting, control, vcm=None, options=OPTIONS, dac="0"):
    """The testbench around the block, with the given .control lines; dac
    is the selector's value or waveform (a DC sweep overrides it)."""
    hold = "v(vdd) / 2" if vcm is None else f"{vcm:g}"
    lines = [f"wheatstone_bridge DC bench at {setting.vdd:g} V",
             f".include {setting.header}",
             f".include {setting.netlist}",
             options,
             "",
             f"Vsupply vdd 0 {setting.vdd:g}",
             f"Bhold_p hold_p 0 V = {hold}",
             "Vp outp hold_p 0",
             f"Bhold_n hold_n 0 V = {hold}",
             "Vn outn hold_n 0",
             f"Vdacsel dacsel 0 {dac}",
             "Bdac dac 0 V = v(vdd) * v(dacsel)",
             "Vpwmsel pwmsel 0 0",
             "Bpwm pwm 0 V = v(vdd) * v(pwmsel)",
             "Venablesel enablesel 0 1",
             "Benable enable 0 V = v(vdd) * v(enablesel)",
             "Vcode code 0 0"]
    for code in range(CODES + 1):
        lines.append(f"B{trim_port(code)} {trim_port(code)} 0 "
                     f"V = (abs(v(code) - {code}) < 0.5) ? v(vdd) : 0")
    lines += [block_instance(), "", ".control", "set numdgt = 15",
              "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def block_instance():
    """The block with its ports on the testbench nets of the same name, and
    vss on ground."""
    ports = ["vdd", "0", "outp", "outn", "dac"] + \
        [trim_port(code) for code in range(CODES + 1)] + ["pwm", "enable"]
    return f"X1 {' '.join(ports)} {NAME}"


def write(table):
    return f"wrdata {table}.txt {' '.join(COLUMNS)}"


def sweep_codes(table, first, last):
    """Every code from first to last at level L, then again at level H."""
    return [f"dc vcode {first} {last} 1 vdacsel 0 1 1", write(table)]


def sweep_temps(table, temps):
    """Levels L and H at each temperature of an evenly spaced run."""
    step = temps[1] - temps[0] if len(temps) > 1 else 1
    return [f"dc vdacsel 0 1 1 temp {temps[0]:g} {temps[-1]:g} {step:g}", write(table)]


def sweep_supplies(table, low, high):
    """Levels L and H at the low and the high supply."""
    return [f"dc vdacsel 0 1 1 vsupply {low:g} {high:g} {high - low:g}", write(table)]


def read_table(path, rows=None):
    """A wrdata table: its sweep column and the three currents."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice wrote no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path.name}: empty table")
    header = lines[0]
    names = [figures.SWEEP if name == WRDATA_SWEEP else name for name in header]
    table = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields "
                             f"for {len(names)} columns")
        table.append({name: spice.number(text, f"{path.name} line {number}", BenchError)
                      for name, text in zip(names, fields)})
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path.name}: no column {', '.join(missing)}")
    if rows is not None and len(table) != rows:
        raise BenchError(f"{path.name}: {len(table)} rows, expected {rows}")
    return table


def ierr(row):
    return row["i(vp)"] - row["i(vn)"]


def level_pairs(table, count):
    """mu of each (L, H) pair of rows of a nested sweep."""
    if len(table) != 2 * count:
        raise BenchError(f"{len(table)} rows, expected {2 * count} (L and H at each point)")
    values = []
    for index in range(count):
        low, high = table[2 * index], table[2 * index + 1]
        if not (low[figures.SWEEP] == 0 and high[figures.SWEEP] == 1):
            raise BenchError(f"point {index}: rows are not level L then level H")
        values.append(equation.mu_from_currents(ierr(high), ierr(low)))
    return values


def split_levels(table, first, last):
    """The rows of sweep_codes as level H and level L tables."""
    count = last - first + 1
    if len(table) != 2 * count:
        raise BenchError(f"{len(table)} rows, expected {2 * count} for codes {first} to {last}")
    low, high = table[:count], table[count:]
    for rows in (low, high):
        codes = [round(row[figures.SWEEP]) for row in rows]
        if codes != list(range(first, last + 1)):
            raise BenchError(f"codes {codes} are not {first} to {last}")
    return high, low


# ---------------------------------------------------------------- balance
@dataclass
class Balance:
    """The code sweep around the balance, at levels H and L."""
    high: list
    low: list
    mus: dict
    code: int

    def row(self, level, code):
        table = self.high if level == "high" else self.low
        return next(row for row in table if round(row[figures.SWEEP]) == code)


def read_balance(path, first, last):
    high, low = split_levels(read_table(path), first, last)
    mus = figures.mu_by_code(high, low)
    return Balance(high, low, mus, nearest_code(mus))


def settled(mus, first, last, target=MU_BALANCE):
    """The window brackets the target, or ends at that end of the string."""
    values = [mus[code] for code in range(first, last + 1)]
    if min(values) <= target <= max(values):
        return True
    below = target < min(values)
    return first == 0 if below else last == CODES


def nearest_code(mus, target=MU_BALANCE):
    """The code whose mu is nearest the target, saturated or not."""
    return min(mus, key=lambda code: (abs(mus[code] - target), code))


def balance_search(first, last):
    """The code sweep, and the code nearest the balance, echoed and set on
    the code source for what follows.  It must be the run's first
    analysis, because it reads the plot dc1."""
    count = last - first + 1
    return [
        "alter vpwmsel dc = 0",
        *sweep_codes("balance", first, last),
        "let current = dc1.i(vp) - dc1.i(vn)",
        f"let il = current[0,{count - 1}]",
        f"let ih = current[{count},{2 * count - 1}]",
        f"let distance = abs((ih + il) / (il - ih) - {MU_BALANCE})",
        "let best = 0",
        "let index = 0",
        "while index < length(distance)",
        "  if distance[index] < distance[best]",
        "    let best = index",
        "  end",
        "  let index = index + 1",
        "end",
        f"let code = {first} + best",
        'echo "balance code $&code"',
        'set code = "$&code"',
        "alter vcode dc = $code",
    ]


def chosen_code(log):
    found = [line.split()[2] for line in log.splitlines()
             if line.startswith("balance code ")]
    if len(found) != 1:
        raise BenchError(f"the log gives {len(found)} balance codes, expected one")
    return round(spice.number(found[0], "balance code", BenchError))


# ---------------------------------------------------------------- runs
class Runner:
    def __init__(self, setting, bench):
        self.setting = setting
        self.bench = bench
        self.count = 0
        self._sizing = None

    @property
    def sizing(self):
        if self._sizing is None:
            self._sizing = Sizing(StudyData.load())
        return self._sizing

    def run(self, control, vcm=None, options=OPTIONS, dac="0"):
        """One ngspice run in a fresh folder; gives that folder and its log."""
        self.count += 1
        folder = self.setting.folder / f"{self.bench}_{self.count}"
        log = spice.run(deck(self.setting, control, vcm, options, dac), folder, "bench",
                        timeout=RUN_TIMEOUT, error=BenchError)
        return folder, log

    def window(self, pair=None):
        """Codes either side of the balance that the sizing predicts."""
        pair = pair or (self.setting.res, self.setting.res)
        centre = round(self.sizing.code_needed(pair))
        return max(0, centre - WINDOW), min(CODES, centre + WINDOW)

    def balanced(self, sweeps=(), vcm=None, window=None, dac="0", options=OPTIONS):
        """The balance at the bench's own setting, then the given sweeps at
        the balancing code, in one run.  A window that holds no balance and
        no end of the string is run again over every code."""
        first, last = window or self.window()
        folder, log = self.run(balance_search(first, last) + list(sweeps), vcm,
                               options=options, dac=dac)
        balance = read_balance(folder / "balance.txt", first, last)
        if not settled(balance.mus, first, last):
            if (first, last) == (0, CODES):
                raise BenchError("the full code sweep holds no balance")
            return self.balanced(sweeps, vcm, (0, CODES), dac, options)
        chosen = chosen_code(log)
        if chosen != balance.code:
            raise BenchError(f"ngspice chose code {chosen}, the tables give {balance.code}")
        return balance, folder


# ---------------------------------------------------------------- benches
def bench_current(runner):
    balance, _ = runner.balanced()
    code = balance.code
    supply_high = abs(balance.row("high", code)["i(vsupply)"])
    supply_low = abs(balance.row("low", code)["i(vsupply)"])
    return {"bridge_ua": 1e6 * figures.average_current(supply_high, supply_low),
            "l_level_ua": 1e6 * supply_low,
            "code": code}


def over_range(runner):
    balance, folder = runner.balanced(sweep_temps("range", RANGE))
    return balance, level_pairs(read_table(folder / "range.txt"), len(RANGE))


def bench_linearity(runner):
    balance, mus = over_range(runner)
    error, slope = figures.nonlinearity_degc(list(RANGE), mus)
    return {"error_degc": error, "slope_per_k": slope, "code": balance.code}


def trim_control(windows):
    control = []
    for index, (name, (first, last)) in enumerate(windows.items()):
        if name in SHEET_PAIRS:
            (rsil, rhigh), _ = SHEET_PAIRS[name]
            control += [f"alterparam rsh_rsil = {rsil:g}", f"alterparam rsh_rhigh = {rhigh:g}",
                        "reset"]
        control += [f"alter vpwmsel dc = {1 if name == PWM_SETTING else 0}",
                    *sweep_codes(f"setting{index}", first, last)]
    return control


def bench_trim(runner):
    windows = {"own": runner.window(), PWM_SETTING: runner.window()}
    for name, (_, pair) in SHEET_PAIRS.items():
        windows[name] = runner.window(pair)

    # a setting whose window misses the balance is swept over every code
    for _ in range(2):
        folder, _ = runner.run(trim_control(windows))
        settings = {name: read_balance(folder / f"setting{index}.txt", first, last).mus
                    for index, (name, (first, last)) in enumerate(windows.items())}
        missed = [name for name, (first, last) in windows.items()
                  if not settled(settings[name], first, last)]
        if not missed:
            break
        for name in missed:
            windows[name] = (0, CODES)
    else:
        raise BenchError(f"no balance over every code for {', '.join(missed)}")

    with_pwm = settings.pop(PWM_SETTING)
    worst, which, results = figures.trim_figure(settings)
    for name, result in results.items():
        print(f"trim: {name}: code {result.code}, residual {result.lsb:.4f} LSB"
              + (", saturated" if result.saturated else ""), file=sys.stderr)
    print(f"trim: worst setting {which} (own is res_{runner.setting.res})", file=sys.stderr)

    # pwm at 1 against the next code, at the corner's own setting
    own = settings["own"]
    code = nearest_code(own)
    step_code = code if code + 1 in own else code - 1
    step = own[step_code + 1] - own[step_code]
    return {"residual_lsb": worst, "code": code,
            "pwm_step_lsb": (with_pwm[code] - own[code]) / step}


def bench_trim_dnl(runner):
    vdd = runner.setting.vdd
    control = ["alter vdacsel dc = 1", f"dc vcode -1 {CODES} 1", write("codes")]
    folder, _ = runner.run(control, options=OPTIONS)
    table = read_table(folder / "codes.txt", CODES + 2)
    outp = figures.by_code(table, figures.OUTP)
    outn = figures.by_code(table, figures.OUTN)
    if -1 not in outp:
        raise BenchError("codes.txt holds no row at code -1")
    vcm = vdd / 2
    rn1 = figures.rn1_from_outp(outp, outp.pop(-1), vcm)
    rn2 = figures.rn2_from_outn(outn, outn.pop(-1), vdd, vcm)
    dnl1, step1 = figures.worst_dnl_lsb(rn1)
    dnl2, step2 = figures.worst_dnl_lsb(rn2)
    worst, arm, step = max((dnl1, 1, step1), (dnl2, 2, step2))
    return {"worst_lsb": worst, "arm": arm, "step": step}


def supply_shift(runner, vcm):
    """Balance shift from the low to the high supply, through dmu/dT
    measured at the bench's supply, for pwm at 0 and at 1.  The same at
    HOT_TEMP, where the switches are weakest, is printed beside it."""
    setting = runner.setting
    sweeps = []
    for pwm in (0, 1):
        sweeps += [f"alter vpwmsel dc = {pwm}", f"option temp = {setting.temp:g}",
                   *sweep_supplies(f"supply{pwm}", SUPPLY_LOW, SUPPLY_HIGH),
                   *sweep_temps(f"slope{pwm}", SLOPE_TEMPS),
                   f"option temp = {HOT_TEMP:g}",
                   *sweep_supplies(f"hot{pwm}", SUPPLY_LOW, SUPPLY_HIGH)]
    balance, folder = runner.balanced(sweeps, vcm)
    cases, hot = {}, {}
    for pwm in (0, 1):
        cool, warm = level_pairs(read_table(folder / f"slope{pwm}.txt"), 2)
        slope = (warm - cool) / (SLOPE_TEMPS[1] - SLOPE_TEMPS[0])
        low, high = level_pairs(read_table(folder / f"supply{pwm}.txt"), 2)
        cases[f"pwm {pwm}"] = (low, high, SUPPLY_LOW, SUPPLY_HIGH, slope)
        low, high = level_pairs(read_table(folder / f"hot{pwm}.txt"), 2)
        hot[f"pwm {pwm}"] = (low, high, SUPPLY_LOW, SUPPLY_HIGH, slope)
    worst, which, _ = figures.worst_supply_shift(cases)
    worst_hot, which_hot, _ = figures.worst_supply_shift(hot)
    print(f"{runner.bench}: worst case {which}, at {HOT_TEMP:g} degC {which_hot}",
          file=sys.stderr)
    return {"shift_degc_per_v": worst, "shift_hot_degc_per_v": worst_hot,
            "code": balance.code}


def bench_supply(runner):
    return supply_shift(runner, None)


def bench_supply_fixed_vcm(runner):
    return supply_shift(runner, FIXED_VCM)


def bench_power_down(runner):
    control = ["alter venablesel dc = 0", f"alter vcode dc = {CODES // 2}",
               "dc vdacsel 0 1 1 vpwmsel 0 1 1", write("off")]
    folder, _ = runner.run(control)
    table = read_table(folder / "off.txt", 4)
    return {"bridge_na": 1e9 * max(abs(row["i(vsupply)"]) for row in table)}


def design_line(sizing):
    """The typical design's mu against temperature: offset and slope."""
    code = sizing.code_needed(("typ", "typ"))
    points = [(temp, sizing.mu(code, ("typ", "typ"), temp)) for temp in RANGE]
    offset, slope, _ = line(points)
    return offset, slope


def bench_trimmed_spread(runner):
    balance, mus = over_range(runner)
    offset, slope = design_line(runner.sizing)
    error, _ = figures.trimmed_error_degc(list(RANGE), mus, offset, slope)
    return {"error_degc": error, "code": balance.code}


def dac_steps():
    """H, then L from the first edge, then H from the second, as a PWL of
    the DAC selector."""
    high_to_low, low_to_high = SETTLE_EDGES
    points = [(0, 1), (high_to_low, 1), (high_to_low + SETTLE_RISE, 0),
              (low_to_high, 0), (low_to_high + SETTLE_RISE, 1), (SETTLE_END, 1)]
    return "PWL(" + " ".join(f"{time:g} {level}" for time, level in points) + ")"


def bench_settling(runner):
    sweeps = [f"tran {SETTLE_STEP:g} {SETTLE_END:g} 0 {SETTLE_MAX_STEP:g}",
              f"wrdata settle.txt {' '.join(COLUMNS)}"]
    balance, folder = runner.balanced(sweeps, dac=dac_steps(), options=TRAN_OPTIONS)
    table = read_table(folder / "settle.txt")
    if TIME not in table[0]:
        raise BenchError("settle.txt has no time column")
    times = [row[TIME] for row in table]
    values = [ierr(row) for row in table]
    worst, edge = figures.worst_settling(times, values, list(SETTLE_EDGES), SETTLE_END)
    if worst is None:
        raise BenchError(f"the error current never settles after the edge at "
                         f"{edge * 1e6:g} us: its last {figures.QUIET_SHARE:.0%} leaves "
                         "the 0.1 % band")
    eps = figures.dynamic_gain(times, values, list(SETTLE_EDGES), SETTLE_END, HALF_PERIOD)
    return {"time_us": 1e6 * worst, "eps": eps, "code": balance.code}


RUNS = {
    "current":          bench_current,
    "linearity":        bench_linearity,
    "trim":             bench_trim,
    "trim_dnl":         bench_trim_dnl,
    "supply":           bench_supply,
    "supply_fixed_vcm": bench_supply_fixed_vcm,
    "power_down":       bench_power_down,
    "trimmed_spread":   bench_trimmed_spread,
    "settling":         bench_settling,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.benches")
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args(argv)
    try:
        setting = Setting.from_environment()
        values = RUNS[args.bench](Runner(setting, args.bench))
    except (BenchError, figures.FigureError, equation.EquationError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
