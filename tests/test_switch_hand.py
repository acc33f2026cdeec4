# ---------------------------------------------------------------------------
# test_switch_hand.py  switch gate resistance against a hand estimate
# ---------------------------------------------------------------------------
import pytest

from vinebridge.benches import switch
from vinebridge.benches.switch import SwitchError

CORNER = "ss"
VDD = 2.7
TEMP_C = 37.5
HOT_C = 47.5

# The square law is the tangent at the gm peak, and at half of 2.7 V both
# devices sit within 0.2 V of their peaks, so the estimate lands within 1 %
# here. Mobility degradation pulls the simulation up to 4.3 % above it at
# ff, 3.6 V. A 10 % band covers that and still fails on a factor of two.
HAND_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return switch.hand_gate_kohm(tmp_path_factory.mktemp("hand"), CORNER, VDD, TEMP_C)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return switch.bench_figures(tmp_path_factory.mktemp("bench"), CORNER, VDD, TEMP_C)


# ---------------------------------------------------------------- hand check
def test_gate_resistance_against_square_law(hand, bench):
    estimate, _ = hand
    assert bench["gate_kohm"] / estimate == pytest.approx(1.0, abs=HAND_TOLERANCE)


def test_extracted_devices_are_sane(hand):
    _, parts = hand
    for name in ("nmos", "pmos"):
        vth, beta, _ = parts[name]
        assert 0.5 < vth < VDD / 2
        assert 1e-4 < beta < 1e-2
    # the n-channel device carries most of the current
    assert parts["nmos"][2] < parts["pmos"][2]


def test_hot_figure_follows_temperature(tmp_path, bench):
    hot = switch.bench_figures(tmp_path, CORNER, VDD, HOT_C)
    assert bench["gate_kohm_hot"] == pytest.approx(hot["gate_kohm"], rel=1e-6)
    assert bench["gate_kohm_hot"] > 1.01 * bench["gate_kohm"]


# ---------------------------------------------------------------- bench arithmetic
PLAIN_GATE = """\
.subckt switch_gate a b on on_b vdd vss
R1 a b 1.5k
.ends"""

PLAIN_PAIR = """\
.subckt switch_pair a b on on_b enable enable_b vdd vss
R1 a b 3.3k
.ends"""


def leaky_cells(to_a, to_b):
    """A pair of 1 TOhm with leaks of the given values from vdd to each end."""
    return PLAIN_GATE + f"""
.subckt switch_pair a b on on_b enable enable_b vdd vss
R1 a b 1e12
Ra a vdd {to_a:g}
Rb b vdd {to_b:g}
.ends"""


def test_bench_resistances(tmp_path):
    cells = PLAIN_GATE + "\n" + PLAIN_PAIR
    figures = switch.bench_figures(tmp_path, CORNER, VDD, TEMP_C, cells=cells)
    assert figures["on_kohm"] == pytest.approx(3.3, rel=1e-6)
    assert figures["gate_kohm"] == pytest.approx(1.5, rel=1e-6)
    assert figures["gate_kohm_hot"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("to_a, to_b", [(1e11, 1e10), (1e10, 1e11)])
def test_bench_leakage_takes_worse_direction(tmp_path, to_a, to_b):
    figures = switch.bench_figures(tmp_path, CORNER, VDD, TEMP_C,
                                   cells=leaky_cells(to_a, to_b))
    worst = VDD / 1e12 + VDD / min(to_a, to_b)
    assert figures["off_pa"] == pytest.approx(1e12 * worst, rel=1e-6)


def test_bench_with_missing_cell_fails(tmp_path):
    with pytest.raises(SwitchError):
        switch.bench_figures(tmp_path, CORNER, VDD, TEMP_C, cells=PLAIN_GATE)


# ---------------------------------------------------------------- threshold extraction
def grid(stop=2.0, step=0.01):
    return [round(index * step, 9) for index in range(int(round(stop / step)) + 1)]


def square_law(vgs, vth, beta, vds=switch.VDS, knee=1.6, theta=0.5):
    """Linear-region square law, softened above the knee so gm peaks inside."""
    current = []
    for voltage in vgs:
        overdrive = voltage - vth
        if overdrive <= 0:
            value = 0.0
        elif overdrive < vds:
            value = beta * overdrive ** 2 / 2
        else:
            value = beta * (overdrive - vds / 2) * vds
        current.append(value / (1 + theta * max(0.0, voltage - knee)))
    return current


def steps(vgs, slopes):
    """Current whose gm is slopes[(start, stop)] on each span and zero elsewhere."""
    current, total = [], 0.0
    for index, voltage in enumerate(vgs):
        if index:
            middle = (voltage + vgs[index - 1]) / 2
            gm = sum(slope for (start, stop), slope in slopes.items() if start < middle < stop)
            total += gm * (voltage - vgs[index - 1])
        current.append(total)
    return current


@pytest.mark.parametrize("vth, beta", [(0.9, 1.8e-3), (1.17, 8.2e-4)])
def test_threshold_of_square_law(vth, beta):
    vgs = grid()
    found_vth, found_beta = switch.threshold(vgs, square_law(vgs, vth, beta))
    assert found_vth == pytest.approx(vth, abs=1e-6)
    assert found_beta == pytest.approx(beta, rel=1e-6)


@pytest.mark.parametrize("first, second, vth", [
    (2e-5, 3e-5, 1.0 - 0.5 * 2 / 3),
    (3e-5, 2e-5, 0.5),
])
def test_threshold_takes_steepest_span(first, second, vth):
    vgs = grid()
    current = steps(vgs, {(0.5, 1.0): first, (1.0, 1.5): second, (1.5, 2.5): 1e-6})
    found_vth, found_beta = switch.threshold(vgs, current)
    assert found_vth == pytest.approx(vth - switch.VDS / 2, abs=1e-9)
    assert found_beta == pytest.approx(max(first, second) / switch.VDS, rel=1e-9)


@pytest.mark.parametrize("vgs, current, message", [
    ([0.0, 0.1, 0.2], [0.0, 1e-6, 3e-6],   "sweep's end"),
    ([0.0, 0.1, 0.2], [0.0, 0.0, 0.0],     "never rises"),
    ([0.0, 0.1],      [0.0, 1e-6],         "three or more"),
    ([0.0, 0.1, 0.2], [0.0, 1e-6],         "three or more"),
])
def test_threshold_fails(vgs, current, message):
    with pytest.raises(SwitchError, match=message):
        switch.threshold(vgs, current)


# ---------------------------------------------------------------- hand arithmetic
@pytest.mark.parametrize("values", [(1000.0, 4000.0), (4000.0, 1000.0)])
def test_parallel(values):
    assert switch.parallel(*values) == pytest.approx(800.0)


@pytest.mark.parametrize("values", [(), (1000.0, 0.0), (-1000.0, 4000.0)])
def test_parallel_fails(values):
    with pytest.raises(SwitchError):
        switch.parallel(*values)


def test_channel_resistance():
    assert switch.channel_resistance(2e-3, 1.35, 0.85) == pytest.approx(1000.0)
    with pytest.raises(SwitchError, match="does not exceed"):
        switch.channel_resistance(2e-3, 0.8, 0.85)
    with pytest.raises(SwitchError, match="not positive"):
        switch.channel_resistance(0.0, 1.35, 0.85)


# ---------------------------------------------------------------- ngspice output
CLEAN_LOG = """\
Circuit: vinebridge switch bench at mos_ss, 2.7 V, 37.5 degC
Doing analysis at TEMP = 37.500000 and TNOM = 27.000000
No. of Data Rows : 1
on_kohm = 2.368901e+00
off_pa = 1.871990e-01
gate_kohm = 1.184965e+00
Doing analysis at TEMP = 47.500000 and TNOM = 27.000000
gate_kohm_hot = 1.213533e+00
"""

GATE_LINE = "gate_kohm = 1.184965e+00\n"


def test_parse_clean_log():
    assert switch.parse_figures(CLEAN_LOG, switch.FIGURES) == {
        "on_kohm": 2.368901, "off_pa": 0.187199,
        "gate_kohm": 1.184965, "gate_kohm_hot": 1.213533,
    }


@pytest.mark.parametrize("new, message", [
    ("",                                         "no figure for gate_kohm"),
    (GATE_LINE * 2,                              "gate_kohm printed twice"),
    ("gate_kohm = 1.184965e+00 kOhm\n",          "is not 'gate_kohm = number'"),
    ("gate_kohm = 1.18k\n",                      "not a number"),
    ("gate_kohm = abc\n",                        "not a number"),
    ("gate_kohm = nan\n",                        "not a finite number"),
    ("gate_kohm = inf\n",                        "not a finite number"),
    (GATE_LINE + "Error: no such vector i(vgate_b)\n", "ngspice reported"),
    (GATE_LINE + "stderr Error: unknown subckt\n",     "ngspice reported"),
])
def test_parse_garbled_log(new, message):
    with pytest.raises(SwitchError, match=message):
        switch.parse_figures(CLEAN_LOG.replace(GATE_LINE, new), switch.FIGURES)


def test_parse_empty_log():
    with pytest.raises(SwitchError, match="no figure for on_kohm"):
        switch.parse_figures("", switch.FIGURES)


def test_parse_sweep():
    vgs, current = switch.parse_sweep(" 0.0 1e-15 \n 0.005 2e-15 \n\n 0.01 4e-15\n"
                                      " 0.015 8e-15\n 0.02 1.6e-14\n")
    assert vgs == [0.0, 0.005, 0.01, 0.015, 0.02]
    assert current[-1] == pytest.approx(1.6e-14)


SWEEP = "".join(f" {index * 0.005:.3f} {index * 1e-6:g}\n" for index in range(8))


@pytest.mark.parametrize("text, message", [
    ("",                                     "0 points"),
    ("\n".join(SWEEP.splitlines()[:4]),      "4 points"),
    (SWEEP + " 0.04 1e-6 2e-6\n",            "is not 'vgs id'"),
    (SWEEP + " 0.04 abc\n",                  "not a number"),
    (SWEEP + " 0.04 nan\n",                  "not a finite number"),
    (SWEEP + " 0.01 1e-6\n",                 "does not rise"),
])
def test_parse_garbled_sweep(text, message):
    with pytest.raises(SwitchError, match=message):
        switch.parse_sweep(text)


@pytest.mark.parametrize("log, message", [
    ("sweep done\n",                            "wrote no sweep.txt"),
    ("No. of Data Rows : 601\n",                "no 'sweep done' line"),
    ("Error: unknown model\nsweep done\n",      "ngspice reported"),
])
def test_extract_without_sweep(tmp_path, monkeypatch, log, message):
    monkeypatch.setattr(switch, "run_ngspice", lambda *args: log)
    with pytest.raises(SwitchError, match=message):
        switch.extract(switch.NMOS, tmp_path, CORNER, VDD, TEMP_C)


def test_unknown_corner():
    with pytest.raises(SwitchError, match="not a MOS corner"):
        switch.sweep_deck(switch.NMOS, "typ", VDD, TEMP_C)
