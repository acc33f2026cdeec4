# ---------------------------------------------------------------------------
# benches.py  DC benches of the wheatstone_bridge block
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.benches BENCH

Run by signoff once for each corner and sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER (models, seed, temperature) and $SIGNOFF_NETLIST (the
block).  Each bench writes its decks, runs ngspice on one thread in a
folder of its own, and prints its figures as "name = value".

The testbench holds outp and outn with ideal sources at half the supply,
or at a fixed voltage.  One level source sets dac and pwm through
behavioural sources, so nested DC sweeps step both with the supply or the
temperature.  Levels 0 to 3 are L and H with pwm at 0, then H and L with
pwm at 1, so that each step of a sweep changes one input.  The trim code is
the voltage of one source, and 32 behavioural sources turn it into the
one-hot trim lines.  Code -1 selects no tap, which opens both Rn arms.

DC decks read a copy of the netlist without its capacitors, which carry
nothing in DC but slow every matrix factorisation.  Every analysis of a
deck starts from the same control inputs, and the deck's nodeset gives the
outputs of the block's drivers at those inputs, with which a cold start on
the R/C netlist seldom needs gmin stepping.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import environment, spice
from ..study import StudyData, line
from . import equation, figures, logic
from . import common
from .schematic import NAME, Bridge, trim_port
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
TRAN_TIMEOUT = 3600                  # the settling transient took 899 s on the R/C netlist
COLUMNS = ("i(vp)", "i(vn)", "i(vsupply)")
TIME = "time"
WRDATA_SWEEP = "v-sweep"
DC_NETLIST = "block_dc.spice"
MISSING_NODESET = "Nodeset on non-existent node"
GMIN_STEPPING = "gmin stepping"
TRANSIENT_OP = "Transient op started"


def spice_options(abstol):
    """The .options line of every deck, with its current tolerance."""
    return f".options reltol=1e-6 abstol={abstol:g} vntol=1e-9 klu rshunt=1e15"


# KLU, because Sparse 1.3 did not finish an operating point of the
# extracted block in 300 s, which KLU finds in 3 s.  A 1e15 Ohm shunt on
# every node keeps the matrix regular where a node sits between switches that
# are all open (with no tap selected, code -1, and in power-down): without it
# ngspice fell back to gmin stepping, and on the extracted block the
# power-down operating point failed after 595 s.  The shunts carry about
# 10 pA in all on the R/C netlist (6.5 pA on the capacitance-only one), which
# is half the power-down current at the slow corners, against the 10 nA row.
OPTIONS = spice_options(1e-15)
# The settling transient integrates with Gear: on the extracted block the
# trapezoidal rule left single samples 3 nA off the settled level, twice the
# 0.1 % band, tens of microseconds after the edge.  Its current tolerance is
# 0.1 pA, not the 1 fA of the DC decks: on some R/C netlists of the block
# (Magic's R/C extraction gives 29,000 to 32,000 coupling capacitors from one
# layout) the time step fell to 2.5e-19 s at an edge and the transient
# stopped, ngspice naming node x1.trim_b12, and in a probe the branch of the
# trim31 source, which carries almost nothing.  On that netlist a 25 us
# probe with one edge each way settled in 2.043 us at 0.1 pA, 2.036 us at
# 0.01 pA and 2.048 us at 1 fA, but in 1.841 us at 1 pA (doc/characterisation.rst
# 6.4).
TRAN_OPTIONS = spice_options(1e-13) + " method=gear"


class BenchError(RuntimeError):
    """A bench cannot give its figure; the message says why."""


# ---------------------------------------------------------------- environment
class Setting(environment.Setting):
    @classmethod
    def from_environment(cls, environ=os.environ, error=None):
        return super().from_environment(environ, error or BenchError)


# ---------------------------------------------------------------- decks
def without_capacitors(text):
    """The netlist with every capacitor line and its continuations left out."""
    kept = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("C", "c")
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


@dataclass(frozen=True)
class Start:
    """Control inputs at the first point of every analysis of a deck."""
    level: int = 0           # level_of(dac, pwm)
    enable: int = 1
    code: int = 0

    def inputs(self):
        pwm = int(self.level >= 2)
        dac = 3 - self.level if pwm else self.level
        inputs = {"dac": dac, "pwm": pwm, "enable": self.enable}
        inputs.update({trim_port(code): code == self.code for code in range(CODES + 1)})
        return inputs


def nodeset_parameters(start, vdd, circuit, nets):
    """{parameter: volts} of the nodeset, each net's level at the start."""
    known = logic.levels(circuit, start.inputs(), nets)
    return {f"ns_{net}": vdd if known[net] else 0 for net in nets}


def nodeset(parameters):
    """A .param line of the levels and the .nodeset that reads them, so that
    alterparam and reset can move the start within one deck."""
    return [".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            ".nodeset " + " ".join(f"v(x1.{name[3:]})={{{name}}}" for name in parameters)]


def restart(parameters):
    """Control lines that move the nodeset to other levels; a reset follows."""
    return [f"alterparam {name} = {value:g}" for name, value in parameters.items()]


def deck(setting, control, vcm=None, options=OPTIONS, start=Start(), netlist=None,
         level=None, nodeset_lines=()):
    """The testbench around the block, with the given .control lines.  level
    is the level source's waveform, by default the start's level (a DC sweep
    overrides it)."""
    hold = "v(vdd) / 2" if vcm is None else f"{vcm:g}"
    level = start.level if level is None else level
    lines = [f"wheatstone_bridge DC bench at {setting.vdd:g} V",
             f".include {setting.header}",
             f".include {netlist or setting.netlist}",
             options,
             "",
             f"Vsupply vdd 0 {setting.vdd:g}",
             f"Bhold_p hold_p 0 V = {hold}",
             "Vp outp hold_p 0",
             f"Bhold_n hold_n 0 V = {hold}",
             "Vn outn hold_n 0",
             f"Vlevel level 0 {level}",
             "Bdac dac 0 V = v(vdd) * (v(level) < 1.5 ? v(level) : 3 - v(level))",
             "Bpwm pwm 0 V = v(level) < 1.5 ? 0 : v(vdd)",
             f"Venablesel enablesel 0 {start.enable}",
             "Benable enable 0 V = v(vdd) * v(enablesel)",
             f"Vcode code 0 {start.code}"]
    for line_code in range(CODES + 1):
        lines.append(f"B{trim_port(line_code)} {trim_port(line_code)} 0 "
                     f"V = (abs(v(code) - {line_code}) < 0.5) ? v(vdd) : 0")
    lines += [*nodeset_lines, block_instance(), "", ".control", "set numdgt = 15",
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


def level_of(dac, pwm):
    """The level source's value for these inputs."""
    return 3 - dac if pwm else dac


def levels_swept(levels):
    """The level source over levels L and H with pwm at 0, or over all four."""
    if levels not in (2, 4):
        raise BenchError(f"{levels} levels: a sweep takes 2 (pwm 0) or 4")
    return f"vlevel 0 {levels - 1} 1"


def sweep_codes(table, first, last, levels=2):
    """Every code from first to last (up or down) at level L, then again at
    level H (and at L and H with pwm at 1 for four levels).  One level is
    the deck's own."""
    step = 1 if last >= first else -1
    outer = "" if levels == 1 else f" {levels_swept(levels)}"
    return [f"dc vcode {first} {last} {step}{outer}", write(table)]


def sweep_temps(table, temps, levels=2):
    """The levels at each temperature of an evenly spaced run."""
    step = temps[1] - temps[0] if len(temps) > 1 else 1
    return [f"dc {levels_swept(levels)} temp {temps[0]:g} {temps[-1]:g} {step:g}", write(table)]


def sweep_supplies(table, low, high, levels=2):
    """The levels at the low and the high supply."""
    return [f"dc {levels_swept(levels)} vsupply {low:g} {high:g} {high - low:g}", write(table)]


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


def level_pairs(table, count, levels=2):
    """mu of each (L, H) pair of rows of a nested sweep over count points,
    as one list for each pwm setting that the levels hold."""
    if len(table) != levels * count:
        raise BenchError(f"{len(table)} rows, expected {levels * count} "
                         f"({levels} levels at each point)")
    values = [[] for _ in range(levels // 2)]
    for index in range(count):
        rows = table[levels * index:levels * (index + 1)]
        if [row[figures.SWEEP] for row in rows] != list(range(levels)):
            raise BenchError(f"point {index}: rows are not level L then level H")
        for pwm in range(levels // 2):
            low, high = rows[level_of(0, pwm)], rows[level_of(1, pwm)]
            values[pwm].append(equation.mu_from_currents(ierr(high), ierr(low)))
    return values[0] if levels == 2 else values


def level_blocks(table, first, last, levels=2):
    """The rows of sweep_codes as one table of codes for each level."""
    step = 1 if last >= first else -1
    expected = list(range(first, last + step, step))
    count = len(expected)
    if len(table) != levels * count:
        raise BenchError(f"{len(table)} rows, expected {levels * count} for codes "
                         f"{first} to {last} at {levels} levels")
    blocks = [table[count * level:count * (level + 1)] for level in range(levels)]
    for rows in blocks:
        codes = [round(row[figures.SWEEP]) for row in rows]
        if codes != expected:
            raise BenchError(f"codes {codes} are not {first} to {last}")
    return blocks


def split_levels(table, first, last):
    """The rows of sweep_codes as level H and level L tables."""
    low, high = level_blocks(table, first, last)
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


def read_balance(path, first, last, levels=2):
    """The balance of each pwm setting that the sweep holds, pwm 0 first."""
    blocks = level_blocks(read_table(path), first, last, levels)
    found = []
    for pwm in range(levels // 2):
        low, high = blocks[level_of(0, pwm)], blocks[level_of(1, pwm)]
        mus = figures.mu_by_code(high, low)
        found.append(Balance(high, low, mus, nearest_code(mus)))
    return found[0] if levels == 2 else found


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


# ---------------------------------------------------------------- runs
class Runner:
    def __init__(self, setting, bench, nets=None):
        """nets are those of the nodeset, by default every driven net of the
        block; a reduced copy has fewer."""
        self.setting = setting
        self.bench = bench
        self.nets = nets
        self.count = 0
        self._sizing = None
        self._bridge = None
        self._dc_netlist = None

    @property
    def sizing(self):
        if self._sizing is None:
            self._sizing = Sizing(StudyData.load())
        return self._sizing

    @property
    def bridge(self):
        if self._bridge is None:
            self._bridge = Bridge(self.sizing)
        return self._bridge

    @property
    def dc_netlist(self):
        """The block netlist without capacitors, written once for the bench."""
        if self._dc_netlist is None:
            path = self.setting.folder / f"{self.bench}_{DC_NETLIST}"
            try:
                text = self.setting.netlist.read_text()
            except OSError as error:
                raise BenchError(f"{self.setting.netlist}: {error}") from error
            path.write_text(without_capacitors(text))
            self._dc_netlist = path.resolve()
        return self._dc_netlist

    def nodeset_parameters(self, start):
        nets = self.bridge.driven_nets() if self.nets is None else self.nets
        return nodeset_parameters(start, self.setting.vdd, self.bridge.circuit(), nets)

    def run(self, control, vcm=None, options=OPTIONS, start=Start(), level=None,
            capacitors=False):
        """One ngspice run in a fresh folder; gives that folder and its log.
        Every analysis of control starts from the inputs of start, or from
        those that a restart before its reset names."""
        self.count += 1
        folder = self.setting.folder / f"{self.bench}_{self.count}"
        netlist = self.setting.netlist if capacitors else self.dc_netlist
        lines = nodeset(self.nodeset_parameters(start))
        text = deck(self.setting, control, vcm, options, start, netlist, level, lines)
        timeout = TRAN_TIMEOUT if capacitors else RUN_TIMEOUT
        log = spice.run(text, folder, "bench", timeout=timeout, error=BenchError)
        missing = [entry.strip() for entry in log.splitlines() if MISSING_NODESET in entry]
        if missing:
            raise BenchError(f"{folder.name}: {missing[0]}; every net of the nodeset must "
                             "be named in the netlist")
        # ngspice's last resort settles a transient for a while and takes its
        # end as the operating point, which on the R/C netlist in power-down
        # gave 30 nA against 0.76 nA found directly; such a run gives no figure
        if TRANSIENT_OP in log:
            raise BenchError(f"{folder.name}: ngspice found no operating point by Newton, "
                             "gmin or source stepping, and its transient op is no DC "
                             "solution")
        if GMIN_STEPPING in log:
            print(f"{folder.name}: ngspice needed {GMIN_STEPPING} from the nodeset",
                  file=sys.stderr)
        return folder, log

    def window(self, pair=None):
        """Codes either side of the balance that the sizing predicts."""
        pair = pair or (self.setting.res, self.setting.res)
        centre = round(self.sizing.code_needed(pair))
        return max(0, centre - WINDOW), min(CODES, centre + WINDOW)

    def balance(self, vcm=None, window=None):
        """The code sweep around the balance at the bench's own setting.  A
        window that holds no balance and no end of the string is run again
        over every code."""
        first, last = window or self.window()
        folder, _ = self.run(sweep_codes("balance", first, last), vcm, start=Start(code=first))
        balance = read_balance(folder / "balance.txt", first, last)
        if not settled(balance.mus, first, last):
            if (first, last) == (0, CODES):
                raise BenchError("the full code sweep holds no balance")
            return self.balance(vcm, (0, CODES))
        return balance

    def balanced(self, sweeps, vcm=None):
        """The balance, then the sweeps in a deck of their own at the
        balancing code; gives the balance and the sweeps' folder."""
        balance = self.balance(vcm)
        folder, _ = self.run(sweeps, vcm, start=Start(code=balance.code))
        return balance, folder


def corner_runner(bench, netlist, folder, corner, seed=None):
    """A runner of the bench at a corner (common.Corner), or in one of its
    samples, with its model header written into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = Setting(common.header(folder, corner, seed), Path(netlist).resolve(), folder,
                      corner.vdd, corner.temp, corner.res)
    return Runner(setting, bench)


# ---------------------------------------------------------------- benches
def bench_current(runner):
    balance = runner.balance()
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


def trim_control(windows, parameters, pair_levels=2):
    """The own setting over all four levels, then each sheet pair at pwm 0
    (or over pair_levels); parameters gives the nodeset at the start of each
    setting's sweep."""
    control = []
    for index, (name, (first, last)) in enumerate(windows.items()):
        levels = pair_levels
        if name in SHEET_PAIRS:
            (rsil, rhigh), _ = SHEET_PAIRS[name]
            control += [f"alterparam rsh_rsil = {rsil:g}", f"alterparam rsh_rhigh = {rhigh:g}",
                        *restart(parameters(Start(code=first))), "reset"]
        else:
            levels = 4
        control += sweep_codes(f"setting{index}", first, last, levels)
    return control


def read_trim(folder, windows):
    """{setting: mu by code}; the own sweep gives the own and the pwm setting."""
    settings = {}
    for index, (name, (first, last)) in enumerate(windows.items()):
        path = folder / f"setting{index}.txt"
        if name in SHEET_PAIRS:
            settings[name] = read_balance(path, first, last).mus
        else:
            own, with_pwm = read_balance(path, first, last, 4)
            settings[name], settings[PWM_SETTING] = own.mus, with_pwm.mus
    return settings


def trim_settings(runner):
    """{setting: mu by code} of the trim search, PWM_SETTING included."""
    windows = {"own": runner.window()}
    for name, (_, pair) in SHEET_PAIRS.items():
        windows[name] = runner.window(pair)

    # a setting whose window misses the balance is swept over every code
    for _ in range(2):
        first = windows["own"][0]
        folder, _ = runner.run(trim_control(windows, runner.nodeset_parameters),
                               start=Start(code=first))
        settings = read_trim(folder, windows)
        missed = [name for name, mus in settings.items()
                  if not settled(mus, *windows.get(name, windows["own"]))]
        if not missed:
            return settings
        for name in missed:
            windows["own" if name == PWM_SETTING else name] = (0, CODES)
    raise BenchError(f"no balance over every code for {', '.join(missed)}")


def bench_trim(runner):
    settings = trim_settings(runner)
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


def trim_arms(runner):
    """Rn arm 1 and Rn arm 2, {code: Ohm}, from the string swept at level H."""
    vdd = runner.setting.vdd
    control = sweep_codes("codes", CODES, -1, levels=1)
    folder, _ = runner.run(control, start=Start(level=1, code=CODES))
    table = read_table(folder / "codes.txt", CODES + 2)
    outp = figures.by_code(table, figures.OUTP)
    outn = figures.by_code(table, figures.OUTN)
    if -1 not in outp:
        raise BenchError("codes.txt holds no row at code -1")
    vcm = vdd / 2
    rn1 = figures.rn1_from_outp(outp, outp.pop(-1), vcm)
    rn2 = figures.rn2_from_outn(outn, outn.pop(-1), vdd, vcm)
    return rn1, rn2


def bench_trim_dnl(runner):
    rn1, rn2 = trim_arms(runner)
    dnl1, step1 = figures.worst_dnl_lsb(rn1)
    dnl2, step2 = figures.worst_dnl_lsb(rn2)
    worst, arm, step = max((dnl1, 1, step1), (dnl2, 2, step2))
    return {"worst_lsb": worst, "arm": arm, "step": step}


def supply_shift(runner, vcm):
    """Balance shift from the low to the high supply, through dmu/dT
    measured at the bench's supply, for pwm at 0 and at 1.  The same at
    HOT_TEMP, where the switches are weakest, is printed beside it."""
    sweeps = [*sweep_supplies("supply", SUPPLY_LOW, SUPPLY_HIGH, 4),
              *sweep_temps("slope", SLOPE_TEMPS, 4),
              f"option temp = {HOT_TEMP:g}",
              *sweep_supplies("hot", SUPPLY_LOW, SUPPLY_HIGH, 4)]
    balance, folder = runner.balanced(sweeps, vcm)
    tables = {name: level_pairs(read_table(folder / f"{name}.txt"), 2, 4)
              for name in ("supply", "slope", "hot")}
    cases, hot = {}, {}
    for pwm in (0, 1):
        cool, warm = tables["slope"][pwm]
        slope = (warm - cool) / (SLOPE_TEMPS[1] - SLOPE_TEMPS[0])
        cases[f"pwm {pwm}"] = (*tables["supply"][pwm], SUPPLY_LOW, SUPPLY_HIGH, slope)
        hot[f"pwm {pwm}"] = (*tables["hot"][pwm], SUPPLY_LOW, SUPPLY_HIGH, slope)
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
    control = [f"dc {levels_swept(4)}", write("off")]
    folder, _ = runner.run(control, start=Start(enable=0, code=CODES // 2))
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
    the level source."""
    high_to_low, low_to_high = SETTLE_EDGES
    points = [(0, 1), (high_to_low, 1), (high_to_low + SETTLE_RISE, 0),
              (low_to_high, 0), (low_to_high + SETTLE_RISE, 1), (SETTLE_END, 1)]
    return "PWL(" + " ".join(f"{time:g} {level}" for time, level in points) + ")"


def settling_trace(runner):
    """The balance on the DC netlist, then the transient at that code with
    every capacitor; gives the balance, the times and Ierr."""
    balance = runner.balance()
    control = [f"tran {SETTLE_STEP:g} {SETTLE_END:g} 0 {SETTLE_MAX_STEP:g}",
               f"wrdata settle.txt {' '.join(COLUMNS)}"]
    folder, _ = runner.run(control, options=TRAN_OPTIONS,
                           start=Start(level=1, code=balance.code), level=dac_steps(),
                           capacitors=True)
    table = read_table(folder / "settle.txt")
    if TIME not in table[0]:
        raise BenchError("settle.txt has no time column")
    times = [row[TIME] for row in table]
    values = [ierr(row) for row in table]
    return balance, times, values


def bench_settling(runner):
    balance, times, values = settling_trace(runner)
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
