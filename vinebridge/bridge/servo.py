# ---------------------------------------------------------------------------
# servo.py  clocked servo bench and its reduced block netlist
# ---------------------------------------------------------------------------
"""A behavioural first-order loop around the block, as the readout will be.

outp and outn are held at half the supply, and an ideal integrator takes
Ierr.  A comparator clocked at 32 kHz samples its sign at the start of each
period, and the DAC is that bit for the first half of the period and H for
the second half (a 1 is H, which lowers Gp).  The fraction of ones is mu.

The loop runs on a reduced copy of the block netlist, because a period of
the full netlist costs seconds.  The rsil arms, the fixed Rn segments and
the trim strings become a few long bars each, whose body length is
stretched to keep each section's value with its end terms at 37.5 degC;
their length and so their capacitance stay within about 1 %.  The string
keeps the node of the selected tap.  Every switch and driver stays a
transistor, but the 31 open tap switches of each arm, and the inverters of
the 31 low trim lines, are merged into one device of m = 31 each, as LVS
merges parallel devices, because they are three quarters of the run time.
Their string side sits on the far end of the string.  The ideal parts live
in the bench only.
"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..study import StudyData
from . import benches, wiring
from .arms import ArmsError, measure_arms
from .benches import block_instance
from .common import BLOCK_WIRING, NETLIST, TEMPS, VDD, typical_header
from .schematic import BODY, NAME, Bridge, tap_net, trim_port
from .sizing import CODES

TAP_SWITCH = re.compile(r"^XST([12])_(\d+)\s")
TRIM_INVERTER = re.compile(r"^XIT(\d+)\s")

PERIOD = 1 / 32e3
SETTLE_PERIODS = 32
COUNT_PERIODS = 512
SEGMENTS = {"bridge_rsil": 5, "bridge_rn_fixed": 3, "bridge_rhigh": 3}
MERGED = "open"                    # suffix of the merged subcircuits
REFERENCE_TEMP = 37.5
INTEGRATOR_F = 10e-12

EDGE = 20e-9                       # rise and fall of the clock and the DAC
SAMPLE = 60e-9                     # behavioural comparator: each window,
HOLD_G = 1e-3                      # its conductance onto a hold capacitor,
HOLD_F = 1e-12                     # that capacitor (1 ns),
DECISION = 1e-4                    # the integrator voltage of a clear decision,
OFFSET = 1e-3                      # and its offset, so that 0 V decides a 1
SECOND_F = 1e-12                   # second-order loop: the second integrator,
SECOND_UNIT = 1.23                 # and half a DAC step on the first, in V: Ierr,L
                                   # less Ierr,H, 1.57 uA at typical, over half a
                                   # period, on 2 INTEGRATOR_F

# The sections that a fit to a measured netlist scales: Rp, RD and Rn, whose
# series wire leads into the fixed segments; the strings are only scaled.
FIT_SECTIONS = {("bridge_rsil", "A"): "rp", ("bridge_rsil", "B"): "rp",
                ("bridge_rsil", "C"): "rd", ("bridge_rsil", "D"): "rd",
                ("bridge_rn_fixed", "A"): "rn", ("bridge_rn_fixed", "B"): "rn",
                ("bridge_rhigh", "A"): "rn", ("bridge_rhigh", "B"): "rn"}
FIT_STEP = 0.01                    # relative stretch of the bars that finds each slope
REDUCTION_AGREEMENT = 1e-4         # relative, each arm of the copy against the netlist


class ServoError(RuntimeError):
    """The reduced netlist or the servo's output cannot be made or read."""


# ---------------------------------------------------------------- reduced netlist
def stretched_length(data, model, width, length, units, segments, corner="typ"):
    """Length of each of segments bars that together equal units bars of
    length, end terms included, at the reference temperature."""
    body, head = data.terms(model, width, REFERENCE_TEMP, corner, "card")
    total = units * (body * length + 2 * head)
    return (total / segments - 2 * head) / body


def chain(array, group, first, last, count, data, prefix, farads=0.0, scale=1.0, series=0.0):
    """Bars from port first to port last of a group, as count long bars,
    with farads of wiring spread along them: a share on each inner node and
    half a share on each end.  scale stretches the bars, and series Ohm of
    wire with no temperature coefficient lead into the first."""
    units = last - first
    count = min(count, units)
    length = scale * stretched_length(data, array.model, array.w, array.l, units, count)
    nodes = ([array.net(group, first)]
             + [f"{prefix}{index}" for index in range(1, count)]
             + [array.net(group, last)])
    lines = []
    if series:
        lines.append(f"RW{prefix} {nodes[0]} {prefix}_wire {series:.6g}")
        nodes[0] = f"{prefix}_wire"
    lines += [f"XR{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} {BODY} "
              f"{array.model} w={array.w}e-6 l={length:.6f}e-6 m=1 b=0"
              for index in range(count)]
    if farads > 0:
        share = farads / count
        lines += [f"CW{prefix}{index} {node} {BODY} "
                  f"{share / 2 if index in (0, count) else share:.6g}"
                  for index, node in enumerate(nodes)]
    return lines


def reduced_subckt(array, data, code, wiring=None, fit=None):
    """The array's subcircuit with each group as a few long bars.  A tapped
    group keeps the port of the selected code between its two parts.
    wiring gives the extracted wiring capacitance of each group, {(array
    name, group): farads}, shared out by units, and fit the (scale, series
    Ohm) of each arm section, {section: (scale, ohms)}, see FIT_SECTIONS."""
    wiring = wiring or {}
    fit = fit or {}
    segments = SEGMENTS[array.name]
    lines = [f".subckt {array.name} {' '.join(array.ports())}"]
    for group in array.groups():
        units = array.units[group]
        name = group.lower()
        farads = wiring.get((array.name, group), 0.0)
        scale, series = fit.get(FIT_SECTIONS.get((array.name, group)), (1.0, 0.0))
        if array.taps and units > 1:
            if code > 0:
                lines += chain(array, group, 0, code, segments, data, f"{name}_low",
                               farads * code / units, scale)
            if code < units:
                lines += chain(array, group, code, units, 1, data, f"{name}_high",
                               farads * (units - code) / units, scale)
        else:
            lines += chain(array, group, 0, units, segments, data, f"{name}_s", farads,
                           scale, series)
    lines.append(f"XRDUM dum dum {BODY} {array.model} w={array.w}e-6 l={array.l}e-6 m=1 b=0")
    lines.append(".ends")
    return lines


def kept_nets(bridge, code):
    """The block's driven nets that the reduced copy at code keeps: all but
    the complements of the merged trim lines."""
    merged = {f"trim_b{index}" for index in range(CODES + 1) if index != code}
    return [net for net in bridge.driven_nets() if net not in merged]


def merged_subckt(lines, name, count):
    """A copy of a subcircuit with every device multiplied by count."""
    copy = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            line = line.replace(f".subckt {name}", f".subckt {name}_{MERGED}", 1)
        elif words and not line.startswith(("*", ".")):
            if " m=1" not in line:
                raise ServoError(f"{name}: device line without m=1: {line}")
            line = line.replace(" m=1", f" m={count}")
        copy.append(line)
    return copy


def reduce_netlist(text, code, bridge=None, data=None, wiring=None, fit=None):
    """The block netlist at one trim code, with its resistor sections as
    long bars and its open tap switches and their inverters merged; wiring,
    {(array name, group): farads}, adds the extracted wiring capacitance, and
    fit, {section: (scale, series Ohm)}, holds the arms to a measured netlist."""
    bridge = bridge or Bridge()
    data = data or StudyData.load()
    if not 0 <= code <= CODES:
        raise ServoError(f"code {code} is not 0 to {CODES}")
    arrays = {array.name: array for array in bridge.arrays()}
    subckts, top, order = {}, None, []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            current = words[1]
            subckts[current] = [line]
            order.append(current)
            continue
        if current:
            subckts[current].append(line)
            if words[:1] == [".ends"]:
                current = None
    if current:
        raise ServoError(f"netlist has no .ends for {current}")
    for name in list(SEGMENTS) + [NAME, "switch_gate", "hv_inverter"]:
        if name not in subckts:
            raise ServoError(f"netlist has no subcircuit {name}")

    # the block: one tap switch and its inverter for each arm, the rest merged
    opened = [index for index in range(CODES + 1) if index != code]
    block = []
    for line in subckts[NAME]:
        tap = TAP_SWITCH.match(line)
        inverter = TRIM_INVERTER.match(line)
        if (tap and int(tap.group(2)) != code) or (inverter and int(inverter.group(1)) != code):
            continue
        if line.split()[:1] == [".ends"]:
            used = {word for kept in block for word in kept.split()}
            for (kind, net), farads in sorted((wiring or {}).items()):
                if kind == BLOCK_WIRING and net in used and farads > 0:
                    block.append(f"CW_{net} {net} vss {farads:.6g}")
            far = CODES if code != CODES else 0
            for arm in (1, 2):
                block.append(f"XST{arm}_{MERGED} {tap_net(arm, far)} tap{arm} "
                             f"{trim_port(opened[0])} trim_b_{MERGED} vdd vss "
                             f"switch_gate_{MERGED}")
            block.append(f"XIT_{MERGED} {trim_port(opened[0])} trim_b_{MERGED} vdd vss "
                         f"hv_inverter_{MERGED}")
        block.append(line)

    output = []
    for name in order:
        if name == NAME:
            output += block
        elif name in SEGMENTS:
            output += reduced_subckt(arrays[name], data, code, wiring, fit)
        else:
            output += subckts[name]
    output += merged_subckt(subckts["switch_gate"], "switch_gate", len(opened))
    output += merged_subckt(subckts["hv_inverter"], "hv_inverter", len(opened))
    return "\n".join(output) + "\n"


# ---------------------------------------------------------------- deck
def second_half():
    """The pulse that holds the DAC at H in each period's second half."""
    half = PERIOD / 2
    return f"Vhalf second 0 PULSE(0 1 {half:g} {EDGE:g} {EDGE:g} {half - EDGE:g} {PERIOD:g})"


def loop_deck(title, header, netlist, vdd, code, temp, periods, options, loop, after=()):
    """The servo's testbench around the block at one code and temperature,
    with the loop's own lines and more lines after the DAC; options are
    added to the deck's .options line."""
    half = PERIOD / 2
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".options reltol=1e-3 abstol=1e-13{' ' + options if options else ''}",
             f".temp {temp:g}",
             f"Vsupply vdd 0 {vdd:g}",
             "Bhold_p hold_p 0 V = v(vdd) / 2",
             "Vp outp hold_p 0",
             "Bhold_n hold_n 0 V = v(vdd) / 2",
             "Vn outn hold_n 0",
             "Vpwm pwm 0 0",
             "Benable enable 0 V = v(vdd)",
             "",
             *loop,
             "",
             "* return to zero: the bit in the first half, H in the second",
             "Bdac dac 0 V = v(vdd) * max(v(bit), v(second))",
             *after]
    for index in range(CODES + 1):
        lines.append(f"V{trim_port(index)} {trim_port(index)} 0 "
                     f"{vdd if index == code else 0:g}")
    lines += [block_instance(),
              ".control",
              "set numdgt = 15",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 100n {periods * PERIOD:g} 0 {half / 4:g}",
              "wrdata bits.txt v(bit) v(int)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def servo_deck(header, netlist, vdd, code, temp, periods, options=""):
    """The loop around the block at one code and temperature; options are
    added to the deck's .options line."""
    half = PERIOD / 2
    loop = ["* integrator of Ierr, and the comparator sampled at each period start",
            "Bint 0 int I = i(vp) - i(vn)",
            f"Cint int 0 {INTEGRATOR_F:g}",
            ".ic v(int) = 0",
            f"Vclk clk 0 PULSE(0 1 0 {EDGE:g} {EDGE:g} {half - EDGE:g} {PERIOD:g})",
            second_half(),
            "Acmp [int] [cmpd] comparator",
            "Aclk [clk] [clkd] to_digital",
            "Aflop cmpd clkd null null bitd bitd_b flop",
            "Abit [bitd] [bit] to_analog",
            ".model comparator adc_bridge(in_low=0 in_high=0)",
            ".model to_digital adc_bridge(in_low=0.5 in_high=0.5)",
            ".model flop d_dff",
            f".model to_analog dac_bridge(out_low=0 out_high=1 t_rise={EDGE:g} t_fall={EDGE:g})"]
    return loop_deck(f"wheatstone_bridge servo at {temp:g} degC, code {code}", header, netlist,
                     vdd, code, temp, periods, options, loop)


def behavioural_deck(header, netlist, vdd, code, temp, periods, options="", nodeset=(),
                     order=1):
    """The same loop without XSPICE parts, for the full extracted block: the
    integrator is held in a short window at each period start, and the
    comparator's decision of the held value is written onto the bit in a
    second window, so no window closes a loop through the bridge.  XSPICE's
    digital parts hold ngspice's trtol at 1, which on the full netlist gave
    steps of about 9 ns all through each period.  Ierr reaches the first
    integrator through current-controlled current sources, because a
    behavioural source of i(vp) left the R/C netlist's first step unsolved
    and took 3.5 minutes a period on the capacitance-only one.  The
    integrators are held at 0 until just after the operating point, which
    has the DAC at L, and the comparator's small offset decides the first
    period.

    A second order adds an integrator of the first one's output less the
    bit, in units of half a DAC step (SECOND_UNIT), with a gain of 1/2 per
    period, and the comparator decides on it, so a count of a few tens of
    periods resolves mu as well as hundreds do at first order."""
    if order not in (1, 2):
        raise ServoError(f"order {order}: the loop is of first or second order")
    decided = "int" if order == 1 else "int2"
    loop = ["* integrator of Ierr, tracked and held at each period start, then",
            "* the comparator's decision of the held value onto the bit capacitor",
            f"Vrun run 0 PULSE(0 1 0 {EDGE:g} {EDGE:g} 1 2)",
            "Fp 0 int Vp 1",
            "Fn int 0 Vn 1",
            f"Bclear int 0 I = {HOLD_G:g} * (1 - v(run)) * v(int)",
            f"Cint int 0 {INTEGRATOR_F:g}",
            *([f"Bint2 0 int2 I = v(run) * {0.5 * SECOND_F / PERIOD:g} * "
               f"(v(int) / {SECOND_UNIT:g} - (2 * v(bit) - 1))",
               f"Bclear2 int2 0 I = {HOLD_G:g} * (1 - v(run)) * v(int2)",
               f"Cint2 int2 0 {SECOND_F:g}"] if order == 2 else []),
            f"Vtrack track 0 PULSE(0 1 0 {EDGE:g} {EDGE:g} {SAMPLE:g} {PERIOD:g})",
            f"Bheld 0 held I = {HOLD_G:g} * v(track) * (v({decided}) - v(held))",
            f"Cheld held 0 {HOLD_F:g}",
            f"Vdecide decide 0 PULSE(0 1 {SAMPLE + 3 * EDGE:g} {EDGE:g} {EDGE:g} {SAMPLE:g} "
            f"{PERIOD:g})",
            f"Bbit 0 bit I = {HOLD_G:g} * v(decide) * "
            f"(0.5 * (1 + tanh((v(held) + {OFFSET:g}) / {DECISION:g})) - v(bit))",
            f"Cbit bit 0 {HOLD_F:g}",
            second_half()]
    return loop_deck(f"wheatstone_bridge behavioural servo at {temp:g} degC, code {code}",
                     header, netlist, vdd, code, temp, periods, options, loop, nodeset)


# ---------------------------------------------------------------- count
def sample_bits(times, bits, periods, period=PERIOD):
    """The comparator's bit in each period, read in the middle of the
    period's first half."""
    if len(times) != len(bits) or len(times) < 2:
        raise ServoError(f"{len(times)} times against {len(bits)} bits")
    values = []
    index = 0
    for number in range(periods):
        moment = (number + 0.25) * period
        if moment > times[-1]:
            raise ServoError(f"the run stops at {times[-1]:g} s, before period {number}")
        while times[index + 1] <= moment:
            index += 1
        level = bits[index]
        if not (level < 0.1 or level > 0.9):
            raise ServoError(f"period {number}: bit level {level:g} is neither 0 nor 1")
        values.append(1 if level > 0.5 else 0)
    return values


def incremental_count(bits):
    """Second-order (triangular) weighted mean of the bitstream."""
    count = len(bits)
    if count < 2:
        raise ServoError(f"{count} bits, a count needs two or more")
    if any(bit not in (0, 1) for bit in bits):
        raise ServoError("bits must be 0 or 1")
    weights = [min(index + 1, count - index) for index in range(count)]
    return sum(weight * bit for weight, bit in zip(weights, bits)) / sum(weights)


@dataclass(frozen=True)
class ServoResult:
    temp: float
    mu: float
    ones: int
    periods: int


def read_bits(path, temp, settle=SETTLE_PERIODS, count=COUNT_PERIODS):
    """mu of one run from its bits.txt, counted over count periods after
    settle."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][:2] != ["time", "v(bit)"]:
        raise ServoError(f"{path}: not a servo table")
    try:
        times = [float(row[0]) for row in rows[1:]]
        bits = [float(row[1]) for row in rows[1:]]
    except (ValueError, IndexError):
        raise ServoError(f"{path}: a row is not numbers") from None
    if any(not math.isfinite(value) for value in times + bits):
        raise ServoError(f"{path}: a value is not finite")
    stream = sample_bits(times, bits, settle + count)[settle:]
    return ServoResult(temp, incremental_count(stream), sum(stream), len(stream))




# ---------------------------------------------------------------- fitted copy
def reduced_netlist(folder, schematic, code, capacitance=None, fit=None, name=None):
    """The servo's reduced copy of the schematic netlist at code, with the
    wiring capacitance of each group, {(array name, group): farads}, and the
    fit of each section, {section: (scale, series Ohm)}."""
    reduced = Path(folder) / f"{name or 'reduced'}_{code}.spice"
    reduced.parent.mkdir(parents=True, exist_ok=True)
    reduced.write_text(reduce_netlist(Path(schematic).read_text(), code,
                                            wiring=capacitance, fit=fit))
    return reduced


def sections(arms):
    """{section: [Ohm at each temperature]} of what a fit holds: Rp, RD and Rn."""
    return {"rp": [arm.rp_low for arm in arms],
            "rd": [arm.rp_high - arm.rp_low for arm in arms],
            "rn": [arm.rn for arm in arms]}


def fit_sections(measured, base, stretched, step=FIT_STEP, start=None, current=None):
    """(scale, series Ohm) of each section, so that the copy's arms equal the
    measured ones, by least squares over the temperatures.  base holds the
    copy's arms as drawn and stretched the same with every section's bars
    longer by step, so each arm is linear in both; current holds the arms at
    the start fit, by default the copy as drawn."""
    start = start or {}
    target, zero, longer = sections(measured), sections(base), sections(stretched)
    now = sections(current) if current is not None else zero
    fit = {}
    for section, wanted in target.items():
        scale, series = start.get(section, (1.0, 0.0))
        gaps = [value - copy for value, copy in zip(wanted, now[section])]
        slopes = [(more - copy) / step for more, copy in zip(longer[section], zero[section])]
        count = len(gaps)
        determinant = count * sum(slope * slope for slope in slopes) - sum(slopes) ** 2
        if count < 2 or determinant <= 0:
            raise ServoError(f"{section}: the temperatures give no fit of scale and series")
        more = (count * sum(slope * gap for slope, gap in zip(slopes, gaps))
                - sum(slopes) * sum(gaps)) / determinant
        extra = (sum(gaps) - more * sum(slopes)) / count
        fit[section] = (scale + more, series + extra)
    return fit


def fitted_copy(folder, schematic, code, capacitance, measured):
    """The reduced copy held to the measured arms, its arms and its fit: the
    copy as drawn, stretched by FIT_STEP, then fitted, then refitted once."""
    folder = Path(folder)

    nets = kept_nets(Bridge(), code)

    def measure(fit, name):
        copy = reduced_netlist(folder, schematic, code, capacitance, fit, name)
        return copy, [measure_arms(folder / name, copy, temp, code, nets)
                      for temp in TEMPS]

    _, base = measure(None, "reduced_base")
    _, stretched = measure({section: (1 + FIT_STEP, 0.0) for section in ("rp", "rd", "rn")},
                           "reduced_stretched")
    fit = fit_sections(measured, base, stretched)
    reduced, copy = measure(fit, "reduced")
    if compare_reduction(measured, copy):
        fit = fit_sections(measured, base, stretched, start=fit, current=copy)
        reduced, copy = measure(fit, "reduced")
    return reduced, copy, fit


def compare_reduction(measured, reduced):
    """Failures where an arm of the reduced copy differs from the measured
    netlist's by more than REDUCTION_AGREEMENT, at any temperature."""
    if [arm.temp for arm in measured] != [arm.temp for arm in reduced]:
        raise ServoError(f"the reduced copy was measured at {[arm.temp for arm in reduced]} "
                         f"degC, the netlist at {[arm.temp for arm in measured]}")
    failures = []
    for full, small in zip(measured, reduced):
        for name, label in (("rp_low", "Rp at L"), ("rp_high", "Rp at H"), ("rn", "Rn")):
            value, copy = getattr(full, name), getattr(small, name)
            if not abs(copy - value) <= REDUCTION_AGREEMENT * abs(value):
                failures.append(f"{full.temp:g} degC: {label} of the reduced copy is "
                                f"{copy:.6g} Ohm, the netlist's {value:.6g} Ohm")
    return failures


def largest_reduction_gap(measured, reduced):
    """Largest relative difference of any arm between the two lists."""
    return max(abs(getattr(small, name) - getattr(full, name)) / abs(getattr(full, name))
               for full, small in zip(measured, reduced)
               for name in ("rp_low", "rp_high", "rn"))


# ---------------------------------------------------------------- command
def main(argv=None):
    """One servo run outside CI, on the full extracted block or on the
    reduced copy, limited by its count of periods."""
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.servo")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="the block netlist: run as it is with --full, else reduced")
    parser.add_argument("--temp", type=float, default=37.5)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--full", action="store_true", help="skip the reduction")
    parser.add_argument("--fit", default=None, metavar="EXTRACTED",
                        help="hold the reduced copy to the arms of this extracted netlist "
                             "and give it its wiring capacitance")
    parser.add_argument("--behavioural", action="store_true",
                        help="the loop without XSPICE parts (behavioural_deck)")
    parser.add_argument("--order", type=int, default=1,
                        help="1 or 2, of the behavioural loop")
    parser.add_argument("--settle", type=int, default=SETTLE_PERIODS)
    parser.add_argument("--count", type=int, default=COUNT_PERIODS)
    parser.add_argument("--work", default="build/servo")
    parser.add_argument("--options", default="",
                        help="more .options, such as 'klu rshunt=1e15' for an extracted "
                             "netlist")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(args.netlist).resolve()
    bridge = Bridge()
    nets = bridge.driven_nets()
    try:
        if not args.full:
            capacitance, fit = None, None
            if args.fit:
                capacitance = wiring.of_netlist(args.fit, bridge)
                measured = [measure_arms(work / "measured", args.fit, temp, args.code)
                            for temp in TEMPS]
                netlist, _, fit = fitted_copy(work / "fit", netlist, args.code,
                                                    capacitance, measured)
                print("reduced copy fitted: " + ", ".join(
                    f"{section} x{scale:.5f} + {series:.1f} Ohm"
                    for section, (scale, series) in fit.items()))
            else:
                reduced = work / f"reduced_{args.code}.spice"
                reduced.write_text(reduce_netlist(netlist.read_text(), args.code))
                netlist = reduced
            netlist = Path(netlist).resolve()
            nets = kept_nets(bridge, args.code)
        periods = args.settle + args.count + 1
        header = typical_header(work, args.temp)
        if args.behavioural:
            # the operating point has the bit at 0, level L
            start = benches.Start(level=0, code=args.code)
            lines = benches.nodeset(benches.nodeset_parameters(start, VDD,
                                                               bridge.circuit(), nets))
            deck = behavioural_deck(header, netlist, VDD, args.code, args.temp,
                                    periods, args.options, lines, args.order)
        else:
            deck = servo_deck(header, netlist, VDD, args.code, args.temp, periods,
                              args.options)
        begun = time.time()
        spice.run(deck, work / "run", "servo", timeout=None, error=ServoError)
        result = read_bits(work / "run" / "bits.txt", args.temp, args.settle, args.count)
    except (ServoError, ArmsError, benches.BenchError, wiring.WiringError) as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1
    print(f"servo at {args.temp:g} degC, code {args.code}, "
          f"{'full' if args.full else 'reduced'} netlist, "
          f"{f'behavioural order {args.order}' if args.behavioural else 'XSPICE'} loop: "
          f"mu = {result.mu:.5f} "
          f"({result.ones} ones in {result.periods} periods after {args.settle}), "
          f"{time.time() - begun:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
