# ---------------------------------------------------------------------------
# test_crossings.py  crossing runs, limits, judging and the CSV
# ---------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import pytest

from vinebridge import crossings
from vinebridge.benches import switch
from vinebridge.bridge import benches as bridge_benches
from vinebridge.bridge import equation, figures
from vinebridge.bridge.common import Corner
from vinebridge.bridge.sizing import Sizing, drawn_with
from vinebridge.study import StudyData

DATA = Path("data/crossings.csv")
SIGNOFF_SIM = Path("tests/cases/crossings/signoff_sim.csv")

CURRENT = crossings.Row("supply_current", "bridge_ua", most=6.0)
FLOOR = crossings.Row("floor", "l_level_ua", least=1.0)
BRIDGE = crossings.BENCHES[0]
TRIM = crossings.BENCHES[1]
TRIMMED = crossings.BENCHES[3]
SLOW = crossings.CROSSINGS[0]
FAST = crossings.CROSSINGS[1]
MU_ABOVE, MU_BELOW = crossings.MU_ROWS
SIGNOFF_BENCHES = ("current", "trim", "switch")

LIMITS = """kit = "ihp-sg13g2"
[[corner]]
name = "typical"
process = "tt"
res = "typ"
vdd = 3.3
temp = 37.5
"""


def result(value, crossing=SLOW, error=""):
    figures = {} if value is None else {"bridge_ua": value}
    return crossings.Result(BRIDGE, "c", crossing, figures, 1.0, error)


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- specification
def test_rows_come_from_the_locked_files():
    rows = crossings.specification(crossings.BENCHES, crossings.CROSSINGS[:0])
    assert rows["current"] == [crossings.Row("supply_current", "bridge_ua", most=6.0)]
    assert rows["trim"] == []
    assert rows["switch"] == [crossings.Row("switch_on_resistance", "on_kohm", most=4.0),
                              crossings.Row("switch_leakage", "off_pa", most=100.0)]
    assert rows["trimmed"] == [crossings.Row("trim_coverage", "residual_lsb", most=0.5),
                               crossings.Row("supply_current", "bridge_ua", most=6.0),
                               MU_ABOVE, MU_BELOW]


def test_crossings_cross_the_corners_of_both_files():
    rows = crossings.specification(crossings.BENCHES, crossings.CROSSINGS)
    assert set(rows) == {"current", "trim", "switch", "trimmed"}
    assert len({crossing.name for crossing in crossings.CROSSINGS}) == 8
    assert len({crossing.corner for crossing in crossings.CROSSINGS}) == 8
    for crossing in crossings.CROSSINGS:
        corner = crossing.corner
        assert corner.process in ("ss", "ff") and corner.res in ("bcs", "wcs")
        assert corner.vdd in (2.7, 3.6) and corner.temp in (27.5, 47.5)
    hottest = {(crossing.corner.process, crossing.corner.res) for crossing in crossings.CROSSINGS
               if (crossing.corner.vdd, crossing.corner.temp) == (3.6, 47.5)}
    assert hottest == {("ss", "bcs"), ("ff", "bcs")}


def test_settings_are_the_own_and_both_extreme_pairs():
    assert set(crossings.SETTINGS) == {"own", *bridge_benches.SHEET_PAIRS}
    assert crossings.SETTINGS["rsil 6.02 / rhigh 1700"] == "low_pair"
    assert crossings.SETTINGS["rsil 7.98 / rhigh 1020"] == "high_pair"


def test_wrong_kit_fails(tmp_path):
    path = limits_file(tmp_path, LIMITS.replace("ihp-sg13g2", "nokit"))
    with pytest.raises(crossings.CrossingError, match="kit 'nokit'"):
        crossings.check_kit(crossings.read_limits(path), path)


def test_missing_kit_fails(tmp_path):
    path = limits_file(tmp_path, LIMITS.replace('kit = "ihp-sg13g2"\n', ""))
    with pytest.raises(crossings.CrossingError, match="kit 'None'"):
        crossings.check_kit(crossings.read_limits(path), path)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = ", "Expected"),
    ('[[spec]]\nname = "a"\nfigure = "current."\nmax = 6\n', "not BENCH.NAME"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\n', "no limit"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\nmax = "six"\n', "no number"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\nmax = true\n', "no number"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\nmax = 6\nsamples = 40\n', "sampled"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\nmax = 6\nat = {cload = [1]}\n',
     "cload"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\nmax = 6\nstretch = true\n',
     "no binding row"),
    ('[[spec]]\nname = "a"\nfigure = "trim.residual_lsb"\nmax = 0.5\n', "no binding row"),
])
def test_unreadable_rows_fail(tmp_path, text, message):
    path = limits_file(tmp_path, text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.bench_rows(crossings.read_limits(path), "current", path)


def test_row_held_at_supplies_is_read(tmp_path):
    path = limits_file(tmp_path, '[[spec]]\nname = "a"\nfigure = "switch.on_kohm"\nmax = 4\n'
                                 'at = {vdd = [2.7, 3.6]}\n')
    assert crossings.bench_rows(crossings.read_limits(path), "switch", path) == \
        [crossings.Row("a", "on_kohm", most=4.0)]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("corner, message", [
    (Corner("sf", "wcs", 2.7, 27.5), "process sf"),
    (Corner("tt", "high", 2.7, 27.5), "res high"),
])
def test_crossing_outside_the_corners_fails(tmp_path, corner, message):
    path = limits_file(tmp_path, LIMITS)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.check_crossings(crossings.read_limits(path),
                                  [crossings.Crossing("odd", corner)], path)


# ---------------------------------------------------------------- judging
@pytest.mark.parametrize("value, verdict", [
    (5.9999, crossings.MET),
    (6.0, crossings.MET),
    (6.0001, crossings.MISSED),         # just past the limit
    (math.nan, crossings.FAILED),
    (math.inf, crossings.FAILED),
    (None, crossings.FAILED),           # the bench gave no figure
])
def test_verdict_against_a_max(value, verdict):
    assert crossings.verdicts(result(value), [CURRENT]) == [(CURRENT, value, verdict)]


def locked_rows():
    rows = crossings.specification(crossings.BENCHES, crossings.CROSSINGS)
    found = []
    for bench in crossings.BENCHES:
        found += [row for row in rows[bench.name]
                  if row not in crossings.MU_ROWS and row not in found]
    return found


@pytest.mark.parametrize("row", locked_rows(), ids=lambda row: row.name)
def test_each_locked_row_just_past_its_limit(row):
    past = crossings.Result(BRIDGE, "c", SLOW, {row.figure: row.most * (1 + 1e-6)})
    at = crossings.Result(BRIDGE, "c", SLOW, {row.figure: row.most})
    assert crossings.verdicts(past, [row])[0][2] == crossings.MISSED
    assert crossings.verdicts(at, [row])[0][2] == crossings.MET


@pytest.mark.parametrize("value, verdict", [(1.0001, crossings.MET), (0.9999, crossings.MISSED)])
def test_verdict_against_a_min(value, verdict):
    run = crossings.Result(BRIDGE, "c", SLOW, {"l_level_ua": value})
    assert crossings.verdicts(run, [FLOOR])[0][2] == verdict


def test_garbled_figure_fails():
    run = crossings.Result(BRIDGE, "c", SLOW, {"bridge_ua": "5.1"})
    assert crossings.verdicts(run, [CURRENT])[0][2] == crossings.FAILED


# The trim bench balances at the crossing's own temperature, which is not the
# trim_coverage row; its residual is printed, and only a missing figure fails.
def trim_run(**changed):
    found = {"residual_lsb": 1.73, "code": 19, "pwm_step_lsb": 1.0}
    found.update(changed)
    return crossings.Result(TRIM, "rc", FAST, {name: value for name, value in found.items()
                                                if value is not None})


@pytest.mark.parametrize("changed, verdict", [
    ({}, crossings.PRINTED),
    ({"residual_lsb": 0.2}, crossings.PRINTED),
    ({"residual_lsb": None}, crossings.FAILED),         # no residual printed
    ({"code": math.nan}, crossings.FAILED),
    ({"pwm_step_lsb": "1.0"}, crossings.FAILED),         # garbled
])
def test_trim_bench_is_printed_not_held(changed, verdict):
    rows = crossings.specification(crossings.BENCHES, crossings.CROSSINGS)
    assert crossings.status(trim_run(**changed), rows["trim"]) == verdict


def test_printed_run_neither_misses_nor_fails_the_exit():
    rows = crossings.specification(crossings.BENCHES, crossings.CROSSINGS)
    assert crossings.exit_code([trim_run()], rows) == 0
    assert crossings.exit_code([trim_run(), result(6.5)], rows) == crossings.EXIT_MISSED
    assert crossings.exit_code([trim_run(code=None)], rows) == crossings.EXIT_FAILED
    text = crossings.report([trim_run(code=None)], rows)
    assert "failed: no code" in text and "(no row)" in text


def test_status_and_exit():
    rows = {"current": [CURRENT]}
    assert crossings.exit_code([result(5.0)], rows) == 0
    assert crossings.exit_code([result(5.0), result(6.5)], rows) == crossings.EXIT_MISSED
    assert crossings.exit_code([result(6.5), result(None)], rows) == crossings.EXIT_FAILED
    assert crossings.exit_code([result(5.0, error="BenchError: x")], rows) == \
        crossings.EXIT_FAILED
    assert crossings.exit_code([], rows) == crossings.EXIT_FAILED


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_max_row_is_the_greatest(order):
    runs = [result(5.2, SLOW), result(5.7, FAST)]
    found = crossings.worst([runs[index] for index in order], [CURRENT])
    assert found["supply_current"][0] == 5.7 and found["supply_current"][1].crossing is FAST


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_min_row_is_the_least(order):
    runs = [crossings.Result(BRIDGE, "c", SLOW, {"l_level_ua": 3.0}),
            crossings.Result(BRIDGE, "c", FAST, {"l_level_ua": 2.0})]
    found = crossings.worst([runs[index] for index in order], [FLOOR])
    assert found["floor"][0] == 2.0 and found["floor"][1].crossing is FAST


def test_worst_skips_a_run_without_figure():
    found = crossings.worst([result(None, SLOW), result(5.0, FAST)], [CURRENT])
    assert found["supply_current"][1].crossing is FAST


# ---------------------------------------------------------------- switch deck
def test_switch_deck_is_composed_as_signoff_does(tmp_path):
    deck = crossings.switch_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* switch.sp")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "print gate_kohm_hot" in deck and deck.count("switch.sp") == 1


def test_missing_switch_cells_fail(tmp_path):
    (tmp_path / "switch_pair.spice").write_text(".subckt switch_pair a b\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="switch_gate.spice"):
        crossings.switch_cells(tmp_path)
    (tmp_path / "switch_gate.spice").write_text("* empty\n")
    with pytest.raises(crossings.CrossingError, match="no .subckt switch_gate"):
        crossings.switch_cells(tmp_path)


def test_switch_run_gives_the_figures_of_the_stand_in(tmp_path):
    corner = SLOW.corner
    figures = crossings.run_switch(switch.stand_in_cells(), tmp_path, corner)
    assert set(figures) == set(switch.FIGURES)
    assert 0 < figures["gate_kohm"] < figures["on_kohm"] < 4


def test_switch_run_without_cells_fails(tmp_path):
    run = crossings.run_one((crossings.BENCHES[2], "c", SLOW), {}, "* no cells\n", tmp_path)
    assert run.error and crossings.status(run, [CURRENT]) == crossings.FAILED


def test_bridge_run_on_a_missing_netlist_fails(tmp_path):
    run = crossings.run_one((BRIDGE, "c", SLOW), {"c": tmp_path / "none.spice"}, "", tmp_path)
    assert "none.spice" in run.error and run.seconds >= 0


# ---------------------------------------------------------------- command and CSV
def test_missing_netlist_exits_failed(tmp_path, capsys):
    code = crossings.main(["--netlist", str(tmp_path / "none.spice"),
                           "--switch-cells", str(tmp_path), "--work", str(tmp_path / "work")])
    assert code == crossings.EXIT_FAILED
    assert "no such netlist" in capsys.readouterr().err


def test_unknown_crossing_exits_failed(tmp_path, capsys):
    code = crossings.main(["--netlist", str(tmp_path / "none.spice"), "--only", "nowhere",
                           "--switch-cells", str(tmp_path)])
    assert code == crossings.EXIT_FAILED
    assert "no crossing named nowhere" in capsys.readouterr().err


def test_jobs_start_with_the_rc_trim():
    todo = crossings.jobs(crossings.BENCHES, {"c": 1, "rc": 2}, crossings.CROSSINGS)
    assert len(todo) == 8 * 7
    assert (todo[0][0].name, todo[0][1]) == ("trim", "rc")
    assert {(bench.name, label) for bench, label, _ in todo[:16]} == \
        {("trim", "rc"), ("trimmed", "rc")}
    assert not any(bench.name == "switch" and label == "rc" for bench, label, _ in todo)


def test_csv_has_its_command_and_a_row_per_run():
    rows = {"current": [CURRENT]}
    text = crossings.csv_text([result(5.0), result(6.5, FAST)], [BRIDGE], rows,
                              "python3 -m vinebridge.crossings --netlist n")
    lines = text.splitlines()
    assert lines[0].startswith("# crossings.csv  generated by `python3 -m vinebridge.crossings")
    table = list(csv.DictReader(lines[1:]))
    assert [line["status"] for line in table] == ["met", "missed"]
    assert table[1]["misses"] == "supply_current" and table[1]["supply_current_max"] == "6"
    assert table[1]["temp_c"] == "47.5" and table[1]["vdd_v"] == "2.7"


# ---------------------------------------------------------------- recorded run
def recorded():
    if not DATA.is_file():
        pytest.fail(f"{DATA} is missing; run the command in its first line")
    lines = DATA.read_text().splitlines()
    assert lines[0].startswith("# crossings.csv  generated by `python3 -m vinebridge.crossings")
    return list(csv.DictReader(lines[1:]))


def test_recorded_run_covers_every_bench_netlist_and_crossing():
    found = {(line["bench"], line["netlist"], line["crossing"]) for line in recorded()}
    expected = {(bench.name, label, crossing.name) for bench in crossings.BENCHES
                for label in bench.netlists for crossing in crossings.CROSSINGS}
    assert found == expected
    statuses = {(line["bench"], line["status"]) for line in recorded()}
    assert {status for bench, status in statuses if bench == "trim"} == {crossings.PRINTED}
    assert all(status in (crossings.MET, crossings.MISSED) for bench, status in statuses
               if bench != "trim")


def hand_current(sizing, corner, code):
    """Average and L-level current at mu = 0.5 from the study's arms, with
    outp and outn held at half the supply: each level draws VDD / 2 times
    the sum of one Rp arm's and one Rn arm's conductance."""
    rp, rd = sizing.rp(corner.res, corner.temp), sizing.rd(corner.res, corner.temp)
    rn = sizing.rn(code, corner.res, corner.temp)
    high = corner.vdd / 2 * (1 / (rp + rd) + 1 / rn)
    low = corner.vdd / 2 * (1 / rp + 1 / rn)
    return 1e6 * (0.75 * high + 0.25 * low), 1e6 * low


@pytest.mark.parametrize("crossing", crossings.CROSSINGS, ids=lambda crossing: crossing.name)
def test_recorded_current_against_the_arm_resistances(crossing):
    sizing = Sizing(StudyData.load())
    for line in recorded():
        if line["bench"] != "current" or line["crossing"] != crossing.name:
            continue
        average, level_low = hand_current(sizing, crossing.corner, int(line["code"]))
        assert float(line["bridge_ua"]) == pytest.approx(average, rel=0.02)
        assert float(line["l_level_ua"]) == pytest.approx(level_low, rel=0.02)


def test_recorded_figures_equal_signoff_sim_on_the_c_netlist():
    lines = SIGNOFF_SIM.read_text().splitlines()
    assert lines[0].startswith("# signoff_sim.csv  figures of `signoff sim")
    expected = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    corners = {corner["name"]: corner
               for corner in crossings.read_limits(crossings.BRIDGE_LIMITS)["corner"]}
    measured = {(line["bench"], line["crossing"]): line for line in recorded()
                if line["netlist"] == "c" and line["bench"] in SIGNOFF_BENCHES}
    assert {(line["bench"], line["crossing"]) for line in expected} == set(measured)
    by_name = {crossing.name: crossing.corner for crossing in crossings.CROSSINGS}
    for line in expected:
        corner = by_name[line["crossing"]]
        assert (corners[line["corner"]]["process"], corners[line["corner"]]["res"]) == \
            (corner.process, corner.res)
        assert (float(line["vdd_v"]), float(line["temp_c"])) == (corner.vdd, corner.temp)
        value = measured[(line["bench"], line["crossing"])][line["figure"]]
        assert float(value) == pytest.approx(float(line["value"]), rel=1e-5)


# ---------------------------------------------------------------- sensor trimmed at 37.5 degC
LOW_PAIR = "rsil 6.02 / rhigh 1700"
HIGH_PAIR = "rsil 7.98 / rhigh 1020"
CODES = {"own": 16, LOW_PAIR: 1, HIGH_PAIR: 29}


def levels(own=((0.20, 4.0e-6, 5.0e-6), (0.35, 3.9e-6, 4.9e-6)),
           low=((0.10, 4.0e-6, 5.0e-6), (0.30, 3.9e-6, 4.9e-6)),
           high=((0.25, 3.0e-6, 3.6e-6), (0.60, 2.9e-6, 3.5e-6))):
    return {"own": list(own), LOW_PAIR: list(low), HIGH_PAIR: list(high)}


@pytest.mark.parametrize("row, value, verdict", [
    (MU_ABOVE, 1e-9, crossings.MET),
    (MU_ABOVE, 0.0, crossings.MISSED),          # the bound itself saturates
    (MU_ABOVE, -1e-9, crossings.MISSED),
    (MU_BELOW, 1 - 1e-9, crossings.MET),
    (MU_BELOW, 1.0, crossings.MISSED),
    (MU_BELOW, 1 + 1e-9, crossings.MISSED),
    (MU_ABOVE, math.nan, crossings.FAILED),
    (MU_BELOW, None, crossings.FAILED),
])
def test_mu_rows_just_past_each_end(row, value, verdict):
    run = crossings.Result(TRIMMED, "c", SLOW, {} if value is None else {row.figure: value})
    assert crossings.verdicts(run, [row])[0][2] == verdict


def test_mu_rows_print_open_bounds():
    assert (MU_ABOVE.limit(), MU_BELOW.limit()) == ("> 0", "< 1")
    assert (MU_ABOVE.column(), MU_BELOW.column()) == ("mu_above_zero_min", "mu_below_one_max")


@pytest.mark.parametrize("mu, expected", [
    (0.5, 0.75 * 4.0 + 0.25 * 5.0),            # 4.25
    (0.2, 0.6 * 4.0 + 0.4 * 5.0),              # 4.4
    (0.0, 4.5),
    (1.0, 4.0),
    (1.3, 4.0),                                # all ones
    (-0.2, 4.5),                               # all zeros
])
def test_period_current_by_hand(mu, expected):
    assert crossings.period_current(4.0, 5.0, mu) == pytest.approx(expected, rel=1e-12)


def test_period_current_at_balance_is_the_current_bench_average():
    assert crossings.period_current(4.1e-6, 4.7e-6, 0.5) == \
        pytest.approx(figures.average_current(4.1e-6, 4.7e-6), rel=1e-12)


@pytest.mark.parametrize("i_high, i_low, mu", [
    (4.0, 5.0, math.nan),
    (4.0, 5.0, "0.5"),
    (4.0, 5.0, None),
    (5.0, 4.0, 0.5),                           # levels swapped
    (4.0, -5.0, 0.5),
    (math.inf, 5.0, 0.5),
    ("4", 5.0, 0.5),
])
def test_garbled_period_current_fails(i_high, i_low, mu):
    with pytest.raises(crossings.CrossingError):
        crossings.period_current(i_high, i_low, mu)


def test_trimmed_figures_by_hand():
    found = crossings.trimmed_figures(0.31, CODES, levels())
    assert found["residual_lsb"] == 0.31
    assert (found["code"], found["code_low_pair"], found["code_high_pair"]) == (16, 1, 29)
    assert found["ua_own_pwm0"] == pytest.approx(4.4)
    assert found["ua_own_pwm1"] == pytest.approx(0.675 * 3.9 + 0.325 * 4.9)
    assert found["bridge_ua"] == pytest.approx(4.4)
    assert (found["mu_least"], found["mu_greatest"]) == (0.10, 0.60)
    assert found["expected_margin"] == pytest.approx(0.03)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_current_over_pwm_either_order(swap):
    own = [(0.20, 4.0e-6, 5.0e-6), (0.35, 3.9e-6, 4.9e-6)]
    found = crossings.trimmed_figures(0.31, CODES, levels(own=own[::-1] if swap else own))
    assert found["bridge_ua"] == pytest.approx(4.4)


@pytest.mark.parametrize("swap", [False, True])
def test_least_and_greatest_mu_either_order(swap):
    low, high = levels()[LOW_PAIR], levels()[HIGH_PAIR]
    if swap:
        low, high = high, low
    found = crossings.trimmed_figures(0.31, CODES, levels(low=low, high=high))
    assert (found["mu_least"], found["mu_greatest"]) == (0.10, 0.60)
    assert found["expected_margin"] == pytest.approx(0.03)


def test_expected_margin_takes_the_nearer_end():
    found = crossings.trimmed_figures(0.31, CODES, levels(high=((0.25, 3e-6, 3.6e-6),
                                                                (0.95, 2.9e-6, 3.5e-6))))
    assert found["expected_margin"] == pytest.approx(0.89 - 0.95)


@pytest.mark.parametrize("residual, codes, given", [
    (math.nan, CODES, levels()),
    (0.31, {"own": 16, LOW_PAIR: 1}, levels()),
    (0.31, CODES, {"own": levels()["own"], LOW_PAIR: levels()[LOW_PAIR]}),
    (0.31, {**CODES, "own": "16"}, levels()),
    (0.31, {**CODES, "own": True}, levels()),
    (0.31, CODES, levels(own=[(0.2, 4e-6, 5e-6)])),
    (0.31, CODES, levels(own=[(math.nan, 4e-6, 5e-6), (0.35, 3.9e-6, 4.9e-6)])),
    (0.31, CODES, levels(own=[(0.2, 5e-6, 4e-6), (0.35, 3.9e-6, 4.9e-6)])),
])
def test_garbled_trimmed_inputs_fail(residual, codes, given):
    with pytest.raises(crossings.CrossingError):
        crossings.trimmed_figures(residual, codes, given)


def test_held_deck_sweeps_each_setting_over_its_codes():
    spans = {"own": (15, 16), LOW_PAIR: (1, 1), HIGH_PAIR: (28, 29)}
    control = crossings.held_control(spans, lambda start: {"ns_a": start.code})
    assert control[0] == "dc vcode 15 16 1 vlevel 0 3 1"
    assert control[1].startswith("wrdata setting0.txt ")
    assert control[2:7] == ["alterparam rsh_rsil = 6.02", "alterparam rsh_rhigh = 1700",
                            "alterparam ns_a = 1", "reset", "dc vcode 1 1 1 vlevel 0 3 1"]
    assert "alterparam rsh_rsil = 7.98" in control and "alterparam ns_a = 28" in control
    assert control[-2] == "dc vcode 28 29 1 vlevel 0 3 1"


def test_held_deck_without_the_own_setting_first_fails():
    with pytest.raises(crossings.CrossingError, match="own setting"):
        crossings.held_control({LOW_PAIR: (1, 1), "own": (16, 16)}, lambda start: {})


@pytest.mark.parametrize("mus, code", [
    ({8: 0.40, 9: 0.55, 10: 0.70}, 8),         # nearest code 9 is the upper one
    ({8: 0.45, 9: 0.60, 10: 0.75}, 8),         # nearest code 8 is the lower one
    ({8: 0.40, 9: 0.50}, 9),                   # balanced exactly at 9
    ({0: 0.60, 1: 0.75}, 0),                   # beyond the low end
    ({30: 0.30, 31: 0.40}, 31),                # beyond the high end
])
def test_lower_bracket(mus, code):
    assert crossings.lower_bracket(mus) == code


@pytest.mark.parametrize("mus", [{}, {8: math.nan, 9: 0.6}, {8: "0.4", 9: 0.6}])
def test_lower_bracket_of_garbled_mu_fails(mus):
    with pytest.raises(crossings.CrossingError):
        crossings.lower_bracket(mus)


def test_bracket_figures_are_the_same_figures_renamed():
    found = crossings.bracket_figures(0.31, CODES, levels())
    assert "bracket_residual_lsb" not in found and "residual_lsb" not in found
    assert found["bracket_code"] == 16 and found["bracket_bridge_ua"] == pytest.approx(4.4)
    assert (found["bracket_mu_least"], found["bracket_mu_greatest"]) == (0.10, 0.60)
    assert set(found) <= set(crossings.TRIMMED_PRINTED)


def test_trimmed_run_on_a_missing_netlist_fails(tmp_path):
    run = crossings.run_one((TRIMMED, "c", SLOW), {"c": tmp_path / "none.spice"}, "", tmp_path)
    assert "none.spice" in run.error
    assert crossings.status(run, [MU_ABOVE]) == crossings.FAILED


def hand_levels(sizing, corner, pair, code, pwm):
    """I_H and I_L with outp and outn at half the supply, the PWM resistor
    one step in each Rn arm at pwm 1."""
    rsil, rhigh = pair
    rp, rd = sizing.rp(rsil, corner.temp), sizing.rd(rsil, corner.temp)
    rn = sizing.rn(code, rhigh, corner.temp) + pwm * sizing.step(rhigh, corner.temp)
    return (corner.vdd / 2 * (1 / (rp + rd) + 1 / rn), corner.vdd / 2 * (1 / rp + 1 / rn),
            equation.mu_from_arms(rp, rd, rn))


def trimmed_lines():
    return [line for line in recorded() if line["bench"] == "trimmed"]


def netlist_sizing():
    """The study's arms with the end term of each netlist: the capacitance-only
    netlist keeps the card's, the R/C netlist takes Magic's head contacts."""
    sizing = Sizing(StudyData.load())
    return {"c": drawn_with(sizing, "card"), "rc": sizing}


def setting_pairs(corner):
    pairs = {"own": (corner.res, corner.res)}
    for name, (_, pair) in bridge_benches.SHEET_PAIRS.items():
        pairs[crossings.SETTINGS[name]] = pair
    return pairs


@pytest.mark.parametrize("crossing", crossings.CROSSINGS, ids=lambda crossing: crossing.name)
def test_recorded_trimmed_current_and_mu_against_the_arm_resistances(crossing):
    sizings = netlist_sizing()
    lines = [line for line in trimmed_lines() if line["crossing"] == crossing.name]
    assert sorted(line["netlist"] for line in lines) == ["c", "rc"]
    for line in lines:
        for label, pair in setting_pairs(crossing.corner).items():
            code = int(line["code" if label == "own" else f"code_{label}"])
            for pwm in (0, 1):
                high, low, mu_hand = hand_levels(sizings[line["netlist"]], crossing.corner,
                                                 pair, code, pwm)
                mu = float(line[f"mu_{label}_pwm{pwm}"])
                held = min(max(mu, 0.0), 1.0)
                average = 1e6 * ((1 + held) / 2 * high + (1 - held) / 2 * low)
                assert float(line[f"ua_{label}_pwm{pwm}"]) == pytest.approx(average, rel=0.015)
                assert mu == pytest.approx(mu_hand, abs=0.02)


def test_recorded_trimmed_codes_are_those_of_37_5_degc():
    sizings = netlist_sizing()
    for line in trimmed_lines():
        corner = next(crossing.corner for crossing in crossings.CROSSINGS
                      if crossing.name == line["crossing"])
        for label, pair in setting_pairs(corner).items():
            code = int(line["code" if label == "own" else f"code_{label}"])
            assert abs(code - sizings[line["netlist"]].code_needed(pair)) <= 0.75
            bracket = int(line["bracket_code" if label == "own" else f"bracket_code_{label}"])
            assert code - bracket in (0, 1)


def test_recorded_trimmed_worst_figures_are_their_settings_own():
    for line in trimmed_lines():
        mus = [float(line[f"mu_{label}_pwm{pwm}"]) for label in crossings.SETTINGS.values()
               for pwm in (0, 1)]
        assert float(line["mu_least"]) == pytest.approx(min(mus), rel=1e-5)
        assert float(line["mu_greatest"]) == pytest.approx(max(mus), rel=1e-5)
        assert float(line["bridge_ua"]) == pytest.approx(
            max(float(line["ua_own_pwm0"]), float(line["ua_own_pwm1"])), rel=1e-5)
