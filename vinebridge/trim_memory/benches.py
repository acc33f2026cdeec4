# ---------------------------------------------------------------------------
# benches.py  read benches of the trim_memory block
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.trim_memory.benches BENCH

Run by signoff once for each corner and sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST.  Each bench writes its deck around
the block, runs ngspice on one thread and prints "name = value".

Programmed cells are bench elements across each antifuse device found in
the netlist: an overlap spot is a resistor from the device's own gate net
to its bit node, a channel spot a resistor to a spot node and a thin-oxide
NMOS of the cell's size from there to the bit node with its gate on the
plate.  A pattern transient switches them in with bench switches.

The read gating holds its state while sense is high, so a cold operating
point with sense high can land in either state.  Every DC deck holds the
inhibit net at vss with a bench source and fails if that source carries
more than a leakage current, which shows that the block holds the state by
itself.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import netwalk, spice
from ..bridge.common import Corner, header
from ..environment import Setting
from . import figures
from .schematic import BITS, NAME

BENCHES = ("read", "standby", "threshold", "oxide", "pattern")

# ---------------------------------------------------------------- bench values
CELL_W, CELL_L = 1.0, 1.0            # the channel spot's device, the cell's size
OVERLAP_OHM = 1e3                    # overlap spot of the read-current and pattern rows
CHANNEL_OHM = 1e6                    # channel spot of the read-time and pattern rows
SWITCH_OFF_OHM = 1e15
SPOT_FARAD = 0.1e-15
HOLD_LEAKAGE = 1e-9                  # the most the inhibit hold may carry, A
THRESHOLD_LOW, THRESHOLD_HIGH = 3e6, 200e6
THRESHOLD_COARSE = 16                # 30 % apart
THRESHOLD_FINE = 16                  # under 2 % apart
THRESHOLD_BIT = 0
THRESHOLD_BITS = {"overlap": 0, "channel": 1}
VREAD_START, PBIAS_START, NBIAS_START = 1.0, 0.75, 0.58   # nodeset of the bias, V
EDGE = 200e-9                        # sense and load
SWITCH_EDGE = 200e-9
GRID_STEP = 5e-9                     # breakpoints over each edge of a pattern read
GRID_MARGIN = 100e-9                 # and this far either side of it
SENSE_START = 0.5e-6                 # first rise of sense after the start
LOAD_START = 0.1e-6                  # load falls from its start before the first read
LOAD_HOLD = 10e-6                    # load falls exactly this long after sense rises
LOAD_DELAY = 1e-6                    # load rises this long after sense
SENSE_AFTER_LOAD = 1e-6
STANDBY_GAP = 1e-6                   # sense low between two reads
READ_WINDOW = 12e-6                  # a read_time read, sense high
READ_MAX_STEP = 50e-9
STANDBY_SETTLE = 20e-6               # after sense falls, before the average
STANDBY_AVERAGE = 10e-6
PATTERN_MAX_STEP = 200e-9
RUN_TIMEOUT = 1800
RESTARTS = 6

# KLU, and in DC a 1e15 Ohm shunt that keeps a cut plate's node regular.
# The transients integrate with Gear and leave the shunt out, which with KLU
# stopped a transient that passed without it (doc/characterisation.rst 11.2).
OPTIONS = ".options klu rshunt=1e15"
TRAN_OPTIONS = ".options klu"
# Reads with held latches integrate by the trapezoidal rule: Gear at a
# large step damps a latch's regeneration and left one held at 1.63 V after
# a kick (doc/characterisation.rst 11.2).  A restart after a stop without
# progress takes a quarter of the step.
TRAN_ATTEMPTS = (("trap", 1.0), ("trap", 0.25))


class BenchError(RuntimeError):
    """A bench cannot give its figure; the message says why."""


# ---------------------------------------------------------------- patterns
def patterns():
    """The 28 read patterns as (name, bits from bit 0, cell model)."""
    ones = [1] * BITS
    found = [("all_zeros", [0] * BITS, "channel"),
             ("all_ones", ones, "channel"),
             ("0xAAA", [(0xAAA >> bit) & 1 for bit in range(BITS)], "channel"),
             ("0x555", [(0x555 >> bit) & 1 for bit in range(BITS)], "overlap")]
    found += [(f"walking_one_{bit}", [int(index == bit) for index in range(BITS)], "channel")
              for bit in range(BITS)]
    found += [(f"walking_zero_{bit}", [int(index != bit) for index in range(BITS)], "overlap")
              for bit in range(BITS)]
    return found


# ---------------------------------------------------------------- the netlist
@dataclass
class Block:
    """The block's ports and each bit's antifuse nets, from the netlist."""

    ports: list
    plates: dict            # bit -> the antifuse device's own gate net
    nodes: dict             # bit -> its bit node x<bit>
    nets: set = field(default_factory=set)

    @classmethod
    def read(cls, path):
        text = Path(path).read_text()
        try:
            _, port_lists = netwalk.subcircuits(text, str(path), ports=True)
            if NAME not in port_lists:
                raise BenchError(f"{path}: no subcircuit {NAME}")
            ports = port_lists[NAME]
            devices = netwalk.flatten(text, NAME, outside=_outside(ports), source=str(path))
        except netwalk.NetlistError as error:
            raise BenchError(str(error)) from None
        plates, nodes = {}, {}
        for bit in range(BITS):
            node = f"x1.x{bit}"
            found = [device for device in devices if device.model == "sg13_lv_nmos"
                     and device.nets[0] == node and device.nets[2] == node]
            if len(found) != 1:
                raise BenchError(f"{path}: {len(found)} antifuse devices on node {node}, "
                                 "where one is needed")
            plates[bit] = found[0].nets[1]
            nodes[bit] = node
        nets = {net for device in devices for net in device.nets}
        return cls(ports, plates, nodes, nets)

    def need(self, net):
        """A net a bench probes; a missing one fails the bench."""
        if net not in self.nets:
            raise BenchError(f"node {net} is not in the netlist")
        return net


def _outside(ports):
    names = {"vss": "0"}
    return {port: names.get(port, port) for port in ports}


def instance(block):
    return "X1 " + " ".join(_outside(block.ports)[port] for port in block.ports) + " " + NAME


# ---------------------------------------------------------------- bench elements
def resistance(name, a, b, ohms, switch=None):
    """A resistor, or with a switch a conductance that follows its control
    from 1e-15 S (0) to 1/ohms (1), one element with no inner node, so that
    it moves smoothly along the control's edge."""
    if switch is None:
        return f"R{name} {a} {b} {ohms:g}"
    return (f"B{name} {a} {b} I = V({a},{b}) * ({1 / SWITCH_OFF_OHM:g} + "
            f"{1 / ohms - 1 / SWITCH_OFF_OHM:.15g} * V({switch}))")


def overlap_spot(name, plate, node, ohms, switch=None):
    """Lines of an overlap spot, optionally switched."""
    return [resistance(name, plate, node, ohms, switch)]


def channel_spot(name, plate, node, ohms, switch=None):
    """Lines of a channel spot: the resistance to a spot node and the cell's
    own channel from there to the bit node.  A switched spot node carries
    0.1 fF to the bit node, so that it does not float while the switch is
    off."""
    spot = f"spot_{name}"
    lines = [resistance(name, plate, spot, ohms, switch),
             f"XM{name} {spot} {plate} {node} 0 sg13_lv_nmos "
             f"w={CELL_W:g}u l={CELL_L:g}u ng=1 m=1"]
    if switch is not None:
        lines.append(f"C{name} {spot} {node} {SPOT_FARAD:g}")
    return lines


SPOTS = {"overlap": overlap_spot, "channel": channel_spot}


def read_nodeset(vdd, programmed):
    """Levels of the read state for a cold operating point: the read gating,
    each slice's select, and each latch for its bit (None leaves a bit's
    nets free)."""
    levels = {"x1.read": vdd, "x1.read_b": 0, "x1.hold_b": vdd, "x1.inhibit_b": vdd,
              "x1.program_b": vdd, "x1.vread": VREAD_START, "x1.pbias": vdd - PBIAS_START,
              "x1.nbias": NBIAS_START, "x1.rref": NBIAS_START}
    for bit, value in enumerate(programmed):
        levels[f"x1.rdb{bit}"] = 0
        levels[f"x1.sel_b{bit}"] = vdd
        if value is None:
            continue
        levels[f"x1.pl{bit}"] = VREAD_START
        if not value:
            levels.update({f"x1.x{bit}": 0, f"x1.sn{bit}": 0})
        out = 0 if value else vdd
        levels.update({f"x1.out{bit}": out, f"x1.ob{bit}": vdd - out,
                       f"x1.xl{bit}.n1": vdd - out, f"q{bit}": vdd - out,
                       f"x1.lqb{bit}": out, f"x1.xl{bit}.en_b": 0})
    return levels


# ---------------------------------------------------------------- decks
def deck(setting, block, title, body, inputs, options=OPTIONS, hold=True, nodeset=None):
    """The testbench: supply, inputs as sources (a number or a PWL text), the
    block, the inhibit hold of the DC decks, and the bench's own lines."""
    lines = [f"trim_memory {title} at {setting.vdd:g} V",
             f".include {setting.header}",
             f".include {setting.netlist}",
             options,
             "",
             f"Vsupply vdd 0 {setting.vdd:g}"]
    for port in block.ports:
        if port in ("vdd", "vss") or port.startswith("q"):
            continue
        value = inputs.get(port, 0)
        source = f"{value:g}" if isinstance(value, (int, float)) else value
        lines.append(f"V{port} {port} 0 {source}")
    lines.append(instance(block))
    if hold:
        lines.append(f"Vhold {block.need('x1.inhibit')} 0 0")
    for net, value in (nodeset or {}).items():
        if not net.startswith("q"):
            block.need(net)
        lines.append(f".nodeset v({net})={value:g}")
    lines += [""] + body + [".end", ""]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:g}" for time, value in points) + ")"


def smooth(points, scale=1.0):
    """A behavioural expression of the same steps as a PWL of 0 and 1 levels,
    each edge a tanh of the edge's length, so that the source sets no
    breakpoints."""
    points = _clean(points)
    terms = [f"{points[0][1] * scale:g}"]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0:
            continue
        middle, tau = (t0 + t1) / 2, (t1 - t0) / 4
        terms.append(f"{(v1 - v0) * scale / 2:g}*(1+tanh((time-{middle:.12g})/{tau:.6g}))")
    return " + ".join(terms)


def printed(log, names, where):
    """name = value pairs that ngspice printed, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {name} printed {len(found)} times")
        values[name] = spice.number(found[0], f"{where}: {name}", BenchError)
    return values


def check_hold(current, where):
    if abs(current) > HOLD_LEAKAGE:
        raise BenchError(f"{where}: the inhibit hold carries {current:g} A, so the block "
                         "does not hold its read state by itself")


def run(setting, text, name, timeout=RUN_TIMEOUT):
    return spice.run(text, setting.folder / name, name, timeout=timeout, error=BenchError)


def read_wrdata(path, columns, where):
    """Times and one list per column of an ngspice wrdata file (each column
    written as its own time and value pair)."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{where}: {error}") from None
    if not rows:
        raise BenchError(f"{where}: {path} holds no data")
    width = 2 * len(columns)
    times, values = [], [[] for _ in columns]
    for number, row in enumerate(rows):
        if len(row) != width:
            raise BenchError(f"{where}: line {number + 1} of {path} has {len(row)} fields, "
                             f"not {width}")
        numbers = [spice.number(word, f"{where}: line {number + 1}", BenchError)
                   for word in row]
        times.append(numbers[0])
        for index in range(len(columns)):
            values[index].append(numbers[2 * index + 1])
    return times, values


# ---------------------------------------------------------------- read sequences
@dataclass(frozen=True)
class Read:
    """One read: the bits attached, their cell model, and when sense rises."""

    bits: tuple
    model: str
    sense_rise: float
    load_fall: float = None        # None keeps load high (read_time)

    @property
    def sense_fall(self):
        if self.load_fall is None:
            return self.sense_rise + READ_WINDOW
        return self.load_fall + SENSE_AFTER_LOAD

    @property
    def end(self):
        return self.sense_fall + STANDBY_GAP

    @property
    def sample(self):
        """While the latches hold, just before the next read."""
        return self.end - STANDBY_GAP / 4

    def shifted(self, offset):
        load_fall = None if self.load_fall is None else self.load_fall + offset
        return Read(self.bits, self.model, self.sense_rise + offset, load_fall)


def sequence(reads, load_pulsed=True):
    """PWL points of sense and load, and of each bench switch, for reads in
    order; the switches change in the middle of the standby gap."""
    # load starts high, so that the first operating point finds every latch
    # transparent rather than on the metastable point of a held loop
    sense, load = [(0, 0)], [(0, 1)]
    if load_pulsed:
        load += [(LOAD_START, 1), (LOAD_START + EDGE, 0)]
    switches = {}
    for index, read in enumerate(reads):
        sense += [(read.sense_rise, 0), (read.sense_rise + EDGE, 1),
                  (read.sense_fall, 1), (read.sense_fall + EDGE, 0)]
        if load_pulsed:
            load += [(read.sense_rise + LOAD_DELAY, 0), (read.sense_rise + LOAD_DELAY + EDGE, 1),
                     (read.load_fall, 1), (read.load_fall + EDGE, 0)]
        # models change in standby, with every plate and bit node at vss
        start = reads[index - 1].sense_fall + STANDBY_GAP / 4 if index else 0
        stop = read.sense_fall + STANDBY_GAP / 4
        for bit in read.bits:
            key = (bit, read.model)
            switches.setdefault(key, [(0, 0)])
            switches[key] += [(start, 0), (start + SWITCH_EDGE, 1),
                              (stop, 1), (stop + SWITCH_EDGE, 0)]
    return sense, load, switches


def scaled(points, vdd):
    return [(time, value * vdd) for time, value in points]


def switch_lines(block, switches):
    lines = []
    for (bit, model), points in sorted(switches.items()):
        name = f"{model[0]}{bit}"
        control = f"ctl_{name}"
        lines.append(f"Vctl_{name} {control} 0 {pwl(_clean(points))}")
        ohms = CHANNEL_OHM if model == "channel" else OVERLAP_OHM
        lines += SPOTS[model](name, block.plates[bit], block.nodes[bit], ohms, switch=control)
    return lines


def _clean(points):
    """PWL points in rising time, a repeated instant kept once."""
    kept = []
    for time, value in points:
        if kept and time <= kept[-1][0]:
            if time == kept[-1][0]:
                kept[-1] = (time, value)
            continue
        kept.append((time, value))
    return kept


# ---------------------------------------------------------------- benches
def read_bench(setting):
    block = Block.read(setting.netlist)
    vdd = setting.vdd

    # steady supply current, every cell an overlap spot
    body = []
    for bit in range(BITS):
        body += overlap_spot(f"o{bit}", block.plates[bit], block.nodes[bit], OVERLAP_OHM)
    body += [".control", "op", "print -i(vsupply) i(vhold)", ".endc"]
    text = deck(setting, block, "read current", body,
                {"sense": vdd, "load": vdd}, nodeset=read_nodeset(vdd, [1] * BITS))
    log = run(setting, text, "read_current")
    values = printed(log, ["-i(vsupply)", "i(vhold)"], "read current")
    check_hold(values["i(vhold)"], "read current")

    # read time: bit 0 at 1 MOhm and the rest intact, then the reverse
    first = Read((THRESHOLD_BIT,), "channel", SENSE_START)
    others = tuple(bit for bit in range(BITS) if bit != THRESHOLD_BIT)
    second = Read(others, "channel", first.end)
    reads = [first, second]
    sense, load, switches = sequence(reads, load_pulsed=False)
    stop = second.end
    outputs = " ".join(f"v(q{bit})" for bit in range(BITS))
    body = switch_lines(block, switches) + [
        ".control",
        f"tran {READ_MAX_STEP:g} {stop:g} 0 {READ_MAX_STEP:g}",
        f"wrdata read_time.txt {outputs}",
        ".endc"]
    text = deck(setting, block, "read time", body,
                {"sense": pwl(scaled(_clean(sense), vdd)), "load": vdd},
                options=f"{TRAN_OPTIONS} method=gear", hold=False)
    run(setting, text, "read_time")
    times, columns = read_wrdata(setting.folder / "read_time" / "read_time.txt",
                                 range(BITS), "read time")
    worst = 0.0
    for read in reads:
        expected = [int(bit in read.bits) for bit in range(BITS)]
        try:
            taken = figures.read_time(times, columns, read.sense_rise + EDGE / 2,
                                      read.sense_fall, expected, vdd)
        except figures.FigureError as error:
            raise BenchError(f"read time: {error}") from None
        print(f"time_us_{'one' if len(read.bits) == 1 else 'eleven'}_programmed = "
              f"{taken * 1e6:.6g}")
        worst = max(worst, taken)
    print(f"current_ua = {values['-i(vsupply)'] * 1e6:.6g}")
    print(f"time_us = {worst * 1e6:.6g}")


def standby_nodeset(vdd, latched):
    """Levels of standby after a read of the latched bits: every slice
    clamped, and each latch holding its bit."""
    levels = {"x1.read": 0, "x1.read_b": vdd, "x1.hold_b": vdd, "x1.inhibit": 0,
              "x1.inhibit_b": vdd, "x1.program_b": vdd, "x1.vread": 0, "x1.pbias": vdd,
              "x1.nbias": 0}
    for bit, value in enumerate(latched):
        levels.update({f"x1.rdb{bit}": vdd, f"x1.sel_b{bit}": vdd, f"x1.pl{bit}": 0,
                       f"x1.x{bit}": 0, f"x1.sn{bit}": 0, f"x1.out{bit}": vdd,
                       f"x1.ob{bit}": 0, f"x1.xl{bit}.n1": vdd * value,
                       f"q{bit}": vdd * value, f"x1.lqb{bit}": vdd * (1 - value),
                       f"x1.xl{bit}.en_b": vdd})
    return levels


def standby_bench(setting):
    """The operating point of standby with the latches holding 0xAAA, the
    state that a read of 0xAAA leaves; each bit must hold its level."""
    block = Block.read(setting.netlist)
    vdd = setting.vdd
    pattern = [(0xAAA >> bit) & 1 for bit in range(BITS)]
    body = []
    for bit in range(BITS):
        if pattern[bit]:
            body += channel_spot(f"c{bit}", block.plates[bit], block.nodes[bit], CHANNEL_OHM)
    outputs = [f"v(q{bit})" for bit in range(BITS)]
    body += [".control", "op", "print -i(vsupply) " + " ".join(outputs), ".endc"]
    text = deck(setting, block, "standby", body, {}, hold=False,
                nodeset=standby_nodeset(vdd, pattern))
    log = run(setting, text, "standby")
    values = printed(log, ["-i(vsupply)"] + outputs, "standby")
    try:
        errors = figures.pattern_errors(pattern, [values[name] for name in outputs], vdd)
    except figures.FigureError as error:
        raise BenchError(f"standby: {error}") from None
    if errors:
        raise BenchError(f"standby: {errors} latches do not hold their bit of 0xAAA")
    print(f"current_na = {values['-i(vsupply)'] * 1e9:.6g}")


def threshold_bench(setting):
    block = Block.read(setting.netlist)
    vdd = setting.vdd
    low, high = math.log10(THRESHOLD_LOW), math.log10(THRESHOLD_HIGH)

    # One bit carries an overlap spot and another a channel spot, each of
    # 10**v(log_r), a bench source swept by DC sweeps so that every point
    # continues from the last: a coarse sweep over the bracket, then a fine
    # one over the steps in which the two bits flip.
    body = ["Vlog_r log_r 0 0"]
    for model, bit in THRESHOLD_BITS.items():
        plate, node = block.plates[bit], block.nodes[bit]
        if model == "overlap":
            body.append(f"Bov {plate} {node} I = V({plate},{node}) * pow(10, -V(log_r))")
        else:
            body += [f"Bch {plate} spot_ch I = V({plate},spot_ch) * pow(10, -V(log_r))",
                     f"XMch spot_ch {plate} {node} 0 sg13_lv_nmos "
                     f"w={CELL_W:g}u l={CELL_L:g}u ng=1 m=1"]
    tested = set(THRESHOLD_BITS.values())
    levels = read_nodeset(vdd, [int(bit in tested) for bit in range(BITS)])
    text = deck(setting, block, "read threshold", body, {"sense": vdd, "load": vdd},
                nodeset=levels)
    probes = []
    for bit in THRESHOLD_BITS.values():
        probes += [f"v(q{bit})", f"v({block.need(f'x1.out{bit}')})"]
    folder = setting.folder / "threshold"
    session = spice.Session(text, folder, "threshold", timeout=RUN_TIMEOUT, error=BenchError)
    found = {}
    try:
        start, stop, points = low, high, THRESHOLD_COARSE
        for sweep_name in ("coarse", "fine"):
            step = (stop - start) / points
            name = f"{sweep_name}.txt"
            session.command(f"dc vlog_r {start:.12g} {stop + step / 2:.12g} {step:.12g}\n"
                            f"wrdata {name} {' '.join(probes)} i(vhold)")
            sweep, columns = read_wrdata(folder / name, probes + ["hold"],
                                         f"threshold {sweep_name}")
            for current in columns[-1]:
                check_hold(current, "threshold")
            brackets = []
            for index, model in enumerate(THRESHOLD_BITS):
                q, detector = columns[2 * index], columns[2 * index + 1]
                try:
                    # the detector's output falls for a programmed cell, and
                    # q must agree with it at every point
                    figures.threshold(sweep, q, vdd)
                    found[model] = figures.threshold(sweep, [vdd - v for v in detector], vdd)
                except figures.FigureError as error:
                    raise BenchError(f"threshold {model}: {error}") from None
                if found[model][1] == "inside":
                    flip = next(i for i, value in enumerate(detector) if value > vdd / 2)
                    brackets += [sweep[flip - 1], sweep[flip]]
            if not brackets:
                break
            start, stop, points = min(brackets), max(brackets), THRESHOLD_FINE
    finally:
        session.close()
    for model, (ohms, where) in found.items():
        if where != "inside":
            print(f"note: the {model} threshold lies {where} the swept "
                  f"{THRESHOLD_LOW / 1e6:g} to {THRESHOLD_HIGH / 1e6:g} MOhm")
        print(f"r_mohm_{model} = {ohms / 1e6:.6g}")
    print(f"r_mohm = {min(ohms for ohms, _ in found.values()) / 1e6:.6g}")


def oxide_bench(setting):
    block = Block.read(setting.netlist)
    vdd = setting.vdd
    names = []
    for bit in range(BITS):
        names.append(f"v({block.plates[bit]},{block.nodes[bit]})")
    body = [".control", "op", "print " + " ".join(names) + " i(vhold) v(x1.vread)", ".endc"]
    block.need("x1.vread")
    text = deck(setting, block, "oxide", body, {"sense": vdd, "load": vdd},
                nodeset=read_nodeset(vdd, [0] * BITS))
    log = run(setting, text, "oxide")
    values = printed(log, names + ["i(vhold)", "v(x1.vread)"], "oxide")
    check_hold(values["i(vhold)"], "oxide")
    worst = max(values[name] for name in names)
    print(f"vread_v = {values['v(x1.vread)']:.6g}")
    print(f"volts = {worst:.6g}")


def pattern_reads():
    reads, start = [], SENSE_START
    for name, bits, model in patterns():
        attached = tuple(bit for bit in range(BITS) if bits[bit])
        read = Read(attached, model, start, load_fall=start + LOAD_HOLD)
        reads.append((name, bits, read))
        start = read.end
    return reads


TIMESTEP_TOO_SMALL = "Timestep too small"


def edge_grid(*waves):
    """PWL points of a bench source on a node of its own, a breakpoint every
    GRID_STEP over each edge of the given waves.  The read gating, the
    detectors and the latches all switch during an edge of sense or load;
    at the step that the solver takes elsewhere the trapezoidal rule crossed
    that cascade in one 49 ns step and found the held latch in its other
    state (doc/characterisation.rst 11.2)."""
    instants = set()
    for points in waves:
        points = _clean(points)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                start = max(0.0, t0 - GRID_MARGIN)
                stop = t1 + GRID_MARGIN
                span = stop - start
                steps = max(1, round(span / GRID_STEP))
                instants.update(start + span * index / steps for index in range(steps + 1))
    grid = [(0.0, 0)]
    for index, instant in enumerate(sorted(instants)):
        if instant > grid[-1][0]:
            grid.append((instant, index % 2))
    return grid


def read_transient(setting, block, reads, name, max_step, load_pulsed=True, hold_after=0.0,
                   probes=()):
    """Outputs q<bit> at each read's sample instant (and the probes' waves)
    from one transient of the reads in order.

    The kit's HV logic models stop some transients with "Timestep too small"
    at an edge of sense (doc/characterisation.rst 11.2).  The transient then
    starts again, from a new operating point in standby, at the first read
    it did not finish, and the reads it finished keep their values.  Each
    restart is printed; more than RESTARTS fail the bench."""
    vdd = setting.vdd
    held, waves, first, restarts, stalls = [], None, 0, 0, 0
    outputs = [f"v(q{bit})" for bit in range(BITS)]
    while first < len(reads):
        offset = SENSE_START - reads[first].sense_rise
        segment = [read.shifted(offset) for read in reads[first:]]
        sense, load, switches = sequence(segment, load_pulsed)
        stop = segment[-1].end + hold_after
        method, share = TRAN_ATTEMPTS[stalls % len(TRAN_ATTEMPTS)]
        body = switch_lines(block, switches) + [
            f"Vgrid edge_grid 0 {pwl(edge_grid(sense, load))}",
            ".control",
            f"tran 100n {stop:g} 0 {max_step * share:g}",
            f"wrdata {name}.txt {' '.join(outputs + list(probes))}",
            ".endc"]
        inputs = {"sense": pwl(scaled(_clean(sense), vdd))}
        inputs["load"] = pwl(scaled(_clean(load), vdd)) if load_pulsed else vdd
        text = deck(setting, block, name, body, inputs,
                    options=f"{TRAN_OPTIONS} method={method}", hold=False)
        folder_name = f"{name}_{restarts}" if restarts else name
        try:
            run(setting, text, folder_name)
            stopped = None
        except BenchError as error:
            log_path = setting.folder / folder_name / f"{folder_name}.out"
            log = log_path.read_text() if log_path.is_file() else ""
            if TIMESTEP_TOO_SMALL not in log:
                raise
            stopped = error
        path = setting.folder / folder_name / f"{name}.txt"
        if stopped is not None and not path.is_file():
            raise BenchError(f"{name}: the transient stopped before any data: {stopped}")
        times, columns = read_wrdata(path, outputs + list(probes), name)
        done = [read for read in segment if read.sample <= times[-1]]
        if stopped is None and len(done) != len(segment):
            raise BenchError(f"{name}: the transient ended at {times[-1]:g} s, short of "
                             f"its reads")
        for read in done:
            try:
                held.append([figures.value_at(times, column, read.sample)
                             for column in columns[:BITS]])
            except figures.FigureError as error:
                raise BenchError(f"{name}: {error}") from None
        if stopped is None:
            waves = (times, columns, offset)
            break
        restarts += 1
        print(f"note: {name} stopped at {times[-1] - offset:g} s ({TIMESTEP_TOO_SMALL}, "
              f"{method}) and starts again at read {first + len(done)}")
        if restarts > RESTARTS:
            raise BenchError(f"{name}: more than {RESTARTS} restarts")
        stalls = 0 if done else stalls + 1
        if stalls >= len(TRAN_ATTEMPTS):
            raise BenchError(f"{name}: read {first} stopped at every step tried")
        first += len(done)
    return held, waves, restarts


def pattern_bench(setting):
    block = Block.read(setting.netlist)
    vdd = setting.vdd
    reads = pattern_reads()
    held, _, restarts = read_transient(setting, block, [read for _, _, read in reads],
                                       "pattern", PATTERN_MAX_STEP)
    errors = 0
    for (name, bits, _), values in zip(reads, held):
        try:
            wrong = figures.pattern_errors(bits, values, vdd)
        except figures.FigureError as error:
            raise BenchError(f"pattern {name}: {error}") from None
        if wrong:
            print(f"note: pattern {name} read {wrong} bits wrong")
        errors += wrong
    print(f"restarts = {restarts}")
    print(f"errors = {errors}")


RUNNERS = {"read": read_bench, "standby": standby_bench, "threshold": threshold_bench,
           "oxide": oxide_bench, "pattern": pattern_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.trim_memory.benches")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--work", help="run outside signoff in this folder, at --corner")
    parser.add_argument("--netlist", default="build/spice/trim_memory.spice")
    parser.add_argument("--corner", default="tt,typ,3.3,37.5",
                        help="process, res, vdd and temp, outside signoff")
    args = parser.parse_args(argv)
    try:
        if args.work:
            process, res, vdd, temp = args.corner.split(",")
            folder = Path(args.work)
            folder.mkdir(parents=True, exist_ok=True)
            corner = Corner(process, res, float(vdd), float(temp))
            setting = Setting(header(folder, corner), Path(args.netlist).resolve(),
                              folder.resolve(), corner.vdd, corner.temp, res)
        else:
            setting = Setting.from_environment(error=BenchError)
        RUNNERS[args.bench](setting)
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
