# ---------------------------------------------------------------------------
# switch.py  switch gate resistance against a square-law estimate
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..cells import CELLS

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "switch.sp"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
FIGURES = ("on_kohm", "off_pa", "gate_kohm", "gate_kohm_hot")
VDS = 0.01
SWEEP_SPAN = 3.0
SWEEP_STEP = 0.005
SWEEP_FILE = "sweep.txt"
MIN_POINTS = 5

# A hang guard only, since every deck here takes well under a second.
RUN_TIMEOUT = 120

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
ERROR_LINE = re.compile(r"\berror\b|^\s*fatal", re.IGNORECASE)


class SwitchError(RuntimeError):
    """A run or its output cannot give the figure."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float          # um
    length: float         # um
    polarity: int         # +1 n-channel, -1 p-channel

    def instance(self, label, drain, gate, source, body):
        return (f"X{label} {drain} {gate} {source} {body} {self.model} "
                f"w={self.width:g}u l={self.length:g}u ng=1 m=1")

    def body(self, vdd):
        return 0.0 if self.polarity > 0 else vdd


GATE = CELLS["switch_gate"]
NMOS = Device("nmos", "sg13_hv_nmos", GATE.wn, GATE.l, +1)
PMOS = Device("pmos", "sg13_hv_pmos", GATE.wp, GATE.l, -1)


# ---------------------------------------------------------------- ngspice
def run_ngspice(deck_text, folder, name="run"):
    """Run one deck in its own empty folder with the kit's .spiceinit."""
    return spice.run(deck_text, folder, name, timeout=RUN_TIMEOUT, error=SwitchError)


def check_corner(corner):
    if corner not in MOS_CORNERS:
        raise SwitchError(f"corner: '{corner}' is not a MOS corner, expected one of "
                          f"{', '.join(MOS_CORNERS)}")
    return corner


# ---------------------------------------------------------------- decks
def stand_in_cells():
    """switch_gate and switch_pair as drawn, for running the bench without a build."""
    return "\n".join([
        ".subckt switch_gate a b on on_b vdd vss",
        NMOS.instance("MN1", "a", "on", "b", "vss"),
        PMOS.instance("MP1", "a", "on_b", "b", "vdd"),
        ".ends",
        ".subckt switch_pair a b on on_b enable enable_b vdd vss",
        NMOS.instance("MN1", "a", "on", "mid", "vss"),
        PMOS.instance("MP1", "a", "on_b", "mid", "vdd"),
        NMOS.instance("MN2", "mid", "enable", "b", "vss"),
        PMOS.instance("MP2", "mid", "enable_b", "b", "vdd"),
        ".ends",
    ])


def bench_deck(corner, vdd, temp_c, cells=None, bench=BENCH):
    """The bench as signoff runs it, with models, temperature, supply and cells."""
    check_corner(corner)
    lines = Path(bench).read_text().splitlines()
    return "\n".join([
        f"vinebridge switch bench at mos_{corner}, {vdd:g} V, {temp_c:g} degC",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temp_c:g}",
        f".param vdd = {vdd:g}",
        stand_in_cells() if cells is None else cells,
        *lines[1:],
        "",
    ])


def sweep_deck(device, corner, vdd, temp_c):
    """Gate sweep of one device in the linear region, source at half the supply
    and body on its rail, writing |Vgs| and |Id| to the sweep file."""
    check_corner(corner)
    source = vdd / 2
    drain = source + device.polarity * VDS
    stop = source + device.polarity * SWEEP_SPAN
    return "\n".join([
        f"vinebridge switch hand check: {device.model} gate sweep",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temp_c:g}",
        device.instance("M1", "d", "g", "s", "b"),
        f"Vd d 0 {drain:g}",
        f"Vg g 0 {source:g}",
        f"Vs s 0 {source:g}",
        f"Vb b 0 {device.body(vdd):g}",
        ".control",
        f"dc vg {source:g} {stop:g} {device.polarity * SWEEP_STEP:g}",
        f"let vgs = abs(v(g) - {source:g})",
        "let id = abs(i(vd))",
        "setscale vgs",
        f"wrdata {SWEEP_FILE} id",
        "echo sweep done",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- output
def number_of(text, where):
    return spice.number(text, where, SwitchError)


def check_log(text):
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise SwitchError(f"log line {number}: ngspice reported '{line.strip()}'")


def parse_figures(text, names):
    """The printed 'name = number' lines of the given names, each exactly once."""
    check_log(text)
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value, rest = match.groups()
        if rest.strip():
            raise SwitchError(f"log line {number}: '{line.strip()}' is not '{name} = number'")
        if name in figures:
            raise SwitchError(f"log line {number}: {name} printed twice")
        figures[name] = number_of(value, f"log line {number}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SwitchError(f"log: no figure for {', '.join(missing)}")
    return figures


def parse_sweep(text):
    """Rows of |Vgs| and |Id| from wrdata, rising in |Vgs|."""
    vgs, current = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SwitchError(f"sweep line {number}: '{line.strip()}' is not 'vgs id'")
        voltage, amps = (number_of(word, f"sweep line {number}") for word in words)
        if vgs and voltage <= vgs[-1]:
            raise SwitchError(f"sweep line {number}: vgs {voltage} does not rise")
        vgs.append(voltage)
        current.append(amps)
    if len(vgs) < MIN_POINTS:
        raise SwitchError(f"sweep: {len(vgs)} points, at least {MIN_POINTS} needed")
    return vgs, current


# ---------------------------------------------------------------- hand estimate
def transconductance(vgs, current):
    """dId/dVgs by central differences, one-sided at the ends."""
    if len(vgs) != len(current) or len(vgs) < 3:
        raise SwitchError(f"sweep: {len(vgs)} voltages and {len(current)} currents, "
                          f"three or more pairs needed")
    last = len(vgs) - 1
    slopes = []
    for index in range(len(vgs)):
        low, high = max(index - 1, 0), min(index + 1, last)
        slopes.append((current[high] - current[low]) / (vgs[high] - vgs[low]))
    return slopes


def threshold(vgs, current, vds=VDS):
    """Threshold and gain factor by linear extrapolation at the peak of gm.
    The Vds/2 term is that of the linear-region square law."""
    slopes = transconductance(vgs, current)
    peak = max(range(len(slopes)), key=lambda index: slopes[index])
    if slopes[peak] <= 0:
        raise SwitchError("sweep: the current never rises with vgs")
    if peak in (0, len(slopes) - 1):
        raise SwitchError(f"sweep: gm peaks at the sweep's end ({vgs[peak]:g} V), "
                          f"so its maximum is not inside the sweep")
    vth = vgs[peak] - current[peak] / slopes[peak] - vds / 2
    return vth, slopes[peak] / vds


def channel_resistance(beta, vgs, vth):
    if beta <= 0:
        raise SwitchError(f"beta {beta:g} A/V^2 is not positive")
    if vgs <= vth:
        raise SwitchError(f"vgs {vgs:g} V does not exceed the threshold {vth:g} V")
    return 1 / (beta * (vgs - vth))


def parallel(*resistances):
    if not resistances or any(value <= 0 for value in resistances):
        raise SwitchError(f"parallel: {resistances} are not positive resistances")
    return 1 / sum(1 / value for value in resistances)


# ---------------------------------------------------------------- runs
def extract(device, folder, corner, vdd, temp_c):
    """Threshold in V and beta in A/V^2 of one device at the switch's own bias."""
    folder = Path(folder)
    log = run_ngspice(sweep_deck(device, corner, vdd, temp_c), folder, device.name)
    check_log(log)
    if "sweep done" not in log:
        raise SwitchError(f"{device.name}: no 'sweep done' line, the run stopped early")
    path = folder / SWEEP_FILE
    if not path.is_file():
        raise SwitchError(f"{device.name}: ngspice wrote no {SWEEP_FILE}")
    return threshold(*parse_sweep(path.read_text()))


def hand_gate_kohm(folder, corner, vdd, temp_c):
    """Square-law resistance of the gate at half the supply, with each
    device's threshold and beta."""
    vgs = vdd - vdd / 2
    parts = {}
    for device in (NMOS, PMOS):
        vth, beta = extract(device, Path(folder) / device.name, corner, vdd, temp_c)
        parts[device.name] = (vth, beta, channel_resistance(beta, vgs, vth))
    gate = parallel(*(resistance for _, _, resistance in parts.values()))
    return gate / 1e3, parts


def bench_figures(folder, corner, vdd, temp_c, names=FIGURES, cells=None):
    log = run_ngspice(bench_deck(corner, vdd, temp_c, cells), folder, "bench")
    return parse_figures(log, names)
