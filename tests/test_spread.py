# ---------------------------------------------------------------------------
# test_spread.py  process-spread study: kit reading, trim arithmetic, data
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from vinebridge.bridge import equation, spread
from vinebridge.bridge.benches import design_line
from vinebridge.bridge.sizing import RANGE, Sizing
from vinebridge.bridge.spread import SpreadError
from vinebridge.study import StudyData
from vinebridge.tech import KIT, pdk_root

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "process_spread.csv"
LINE = (1.58481645, -0.0290040532)
TARGET = LINE[0] + LINE[1] * 37.5

SECTION = """* Typical
.LIB res_typ
  .param rsh_rsil  = 7.0
.include resistors_mod.lib
.ENDL res_typ

* Typical with statistical modeling
.LIB res_typ_stat
  .param rsh_rhigh_norm= 1360
  .param rsh_rsil_norm= 7.0
  .param res_area_norm= 1.0

.include resistors_stat.lib
.include resistors_mod.lib
.ENDL res_typ_stat
"""

STAT = """.param num_sigmas=1
.param  mc_rsh_rhigh = 'gauss(rsh_rhigh_norm, 0.0833,  num_sigmas)'
.param  mc_rsh_rsil  = 'gauss(rsh_rsil_norm, 0.0467,  num_sigmas)'
.param  rsh_rhigh = mc_rsh_rhigh
"""


def kit_under(tmp_path, monkeypatch, library_text):
    """A made-up kit tree whose cornerRES.lib holds the text given."""
    models = tmp_path / KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text(library_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


# ---------------------------------------------------------------- kit section
def test_section_parameters_are_read():
    assert spread.norm_parameters(SECTION) == {
        "rsh_rhigh_norm": 1360.0, "rsh_rsil_norm": 7.0, "res_area_norm": 1.0}


def test_kit_section_holds_the_library_nominals():
    text = (pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib").read_text()
    parameters = spread.norm_parameters(text)
    assert (parameters["rsh_rsil_norm"], parameters["rsh_rhigh_norm"]) == (7.0, 1360.0)


@pytest.mark.parametrize("text, message", [
    (SECTION.replace("res_typ_stat", "res_typ_other"), "0 sections res_typ_stat"),
    (SECTION.replace(".ENDL res_typ_stat", ""), "no .ENDL"),
    (SECTION.replace("rsh_rsil_norm= 7.0", "rsh_rsil_norm= 7.0x"), "not a number"),
    (SECTION.replace("rsh_rsil_norm", "rsh_rsil"), "not a _norm parameter"),
    (SECTION.replace("res_area_norm= 1.0", "res_area_norm= 1.0\n  R1 a b 1k"), "is not read"),
    (SECTION.replace(".include resistors_stat.lib\n", ""), "includes"),
    (SECTION.replace("resistors_mod.lib\n.ENDL res_typ_stat",
                     "resistors_mod_mismatch.lib\n.ENDL res_typ_stat"), "includes"),
    (SECTION.replace("  .param rsh_rhigh_norm= 1360\n", ""), "sets no rsh_rhigh_norm"),
    (SECTION + SECTION[SECTION.index(".LIB res_typ_stat"):], "2 sections"),
])
def test_garbled_section_fails(text, message):
    with pytest.raises(SpreadError, match=message):
        spread.norm_parameters(text)


def test_relative_sigmas_of_the_gauss_lines():
    sigmas = spread.relative_sigmas(STAT)
    assert sigmas == {"rsh_rhigh": 0.0833, "rsh_rsil": 0.0467}
    halved = spread.relative_sigmas(STAT.replace("num_sigmas=1", "num_sigmas=2"))
    assert halved["rsh_rsil"] == pytest.approx(0.0467 / 2)


@pytest.mark.parametrize("text, message", [
    (STAT.replace(".param  mc_rsh_rsil  = 'gauss(rsh_rsil_norm, 0.0467,  num_sigmas)'\n", ""),
     "no gauss draw of rsh_rsil"),
    (STAT.replace("0.0467", "O.0467"), "not a number"),
    (STAT.replace("gauss(rsh_rsil_norm", "gauss(rsh_rppd_norm"), "drawn around"),
])
def test_garbled_statistical_library_fails(text, message):
    with pytest.raises(SpreadError, match=message):
        spread.relative_sigmas(text)


# ---------------------------------------------------------------- header
def test_header_reads_the_kit_section(tmp_path):
    text = spread.draw_header(tmp_path, 7).read_text()
    assert ".param rsh_rhigh_norm=1360 rsh_rppd_norm=260 rsh_rsil_norm=7" in text
    assert "/resistors_stat.lib" in text and "/resistors_mod_mismatch.lib" in text
    assert "/resistors_mod.lib" not in text and "cornerRES.lib" not in text
    assert text.count("mos_tt_mismatch") == 2 and ".option seed=7" in text
    assert "Bprobe_rsh_rsil probe_rsh_rsil 0 V = {rsh_rsil}" in text


def test_header_of_a_wrong_kit_fails(tmp_path):
    with pytest.raises(SpreadError, match="nokit"):
        spread.draw_header(tmp_path, 1, kit="nokit")


def test_header_without_the_section_fails(tmp_path, monkeypatch):
    kit_under(tmp_path, monkeypatch, SECTION.replace("res_typ_stat", "res_typ_none"))
    with pytest.raises(SpreadError, match="0 sections res_typ_stat"):
        spread.draw_header(tmp_path / "run", 1)


def test_header_without_the_library_fails(tmp_path, monkeypatch):
    kit_under(tmp_path, monkeypatch, SECTION)
    (tmp_path / KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib").unlink()
    with pytest.raises(SpreadError, match="cornerRES.lib"):
        spread.draw_header(tmp_path / "run", 1)


@pytest.mark.parametrize("seed", [0, -3, 1.5, True, "4"])
def test_header_takes_a_whole_seed(tmp_path, seed):
    with pytest.raises(SpreadError, match="seed"):
        spread.draw_header(tmp_path, seed)


# ---------------------------------------------------------------- 5-bit trim
MUS = {10: 0.30, 11: 0.45, 12: 0.61, 13: 0.76}


@pytest.mark.parametrize("target, code", [(0.52, 11), (0.54, 12), (0.375, 10), (0.3751, 11)])
def test_coarse_code_is_the_nearest_either_way(target, code):
    # 0.375 lies halfway between codes 10 and 11, and the lower code is kept
    assert spread.coarse_code(MUS, target) == spread.Coarse(code, False)


@pytest.mark.parametrize("target, code, saturated", [
    (0.30, 10, False), (0.30 - 1e-9, 10, True), (0.76, 13, False), (0.76 + 1e-9, 13, True)])
def test_coarse_code_saturates_just_past_the_ends(target, code, saturated):
    assert spread.coarse_code(MUS, target) == spread.Coarse(code, saturated)


@pytest.mark.parametrize("mus", [
    {10: 0.3}, {10: 0.3, 12: 0.6}, {10: 0.3, 11: 0.2}, {10: 0.3, 11: math.nan},
    {10.0: 0.3, 11.0: 0.4}, [0.3, 0.4], {10: "0.3", 11: 0.4}])
def test_coarse_code_of_garbled_sweeps_fails(mus):
    with pytest.raises(SpreadError):
        spread.coarse_code(mus, 0.5)


# ---------------------------------------------------------------- 12-bit trim
PWM0 = {10: 0.450, 11: 0.610}
PWM1 = {10: 0.605, 11: 0.765}


def test_duty_by_hand():
    # (0.5 - 0.45) / (0.605 - 0.45) = 0.05 / 0.155
    fine = spread.fine_trim(PWM0, PWM1, 0.5)
    assert (fine.code, fine.bracketed) == (10, True)
    assert fine.duty == pytest.approx(0.322580645, abs=1e-9)


@pytest.mark.parametrize("target, code, duty, bracketed", [
    (0.605, 10, 1.0, True),
    (0.6049, 10, 0.1549 / 0.155, True),
    (0.6051, 10, 1.0, False),          # in the gap between 0.605 and 0.610, nearer code 10
    (0.6099, 11, 0.0, False),          # nearer code 11
    (0.7650, 11, 1.0, True),
    (0.7651, 11, 1.0, False),          # past the end of the string
    (0.4500, 10, 0.0, True),
    (0.4499, 10, 0.0, False),
])
def test_duty_just_past_the_bracket(target, code, duty, bracketed):
    fine = spread.fine_trim(PWM0, PWM1, target)
    assert (fine.code, fine.bracketed) == (code, bracketed)
    assert fine.duty == pytest.approx(duty, abs=1e-9)


@pytest.mark.parametrize("target, code", [(0.62, 10), (0.64, 11)])
def test_overlapping_codes_take_the_duty_nearer_half(target, code):
    # both codes bracket 0.61 to 0.65; at 0.62 the duties are 0.85 and 0.065,
    # at 0.64 they are 0.95 and 0.19
    low, high = {10: 0.450, 11: 0.610}, {10: 0.650, 11: 0.765}
    assert spread.fine_trim(low, high, target).code == code


def test_gap_takes_the_nearer_end_either_way():
    low, high = {10: 0.45, 11: 0.61}, {10: 0.60, 11: 0.76}
    assert spread.fine_trim(low, high, 0.602) == spread.Fine(10, 1.0, False)
    assert spread.fine_trim(low, high, 0.608) == spread.Fine(11, 0.0, False)


@pytest.mark.parametrize("low, high, message", [
    (PWM0, {10: 0.44, 11: 0.765}, "does not raise mu"),
    (PWM0, {10: 0.605}, "differ"),
    (PWM0, {10: 0.605, 11: math.inf}, "finite"),
    (PWM0, {}, "no values"),
])
def test_garbled_pwm_sweeps_fail(low, high, message):
    with pytest.raises(SpreadError, match=message):
        spread.fine_trim(low, high, 0.5)


def test_grid_duty_by_hand():
    # 0.32258 of 128 steps rounds to 41
    assert spread.grid_trim(PWM0, PWM1, 0.5) == (10, 41 / 128)


@pytest.mark.parametrize("target, setting", [
    (0.45 + 0.155 * 127.4 / 128, (10, 127 / 128)),
    (0.45 + 0.155 * 127.6 / 128, (11, 0.0)),
])
def test_grid_top_of_a_code_is_the_next_code(target, setting):
    # k runs to 127; past 127.5 steps the next code at k = 0 is nearer
    low = {10: 0.450, 11: 0.605}
    high = {10: 0.605, 11: 0.760}
    assert spread.grid_trim(low, high, target) == setting


def test_mix_by_hand():
    assert spread.mixed(0.25, [0.8, 0.5], [0.9, 0.6]) == pytest.approx([0.825, 0.525])


def test_mix_equals_the_time_average_of_the_rn_conductance():
    # mismatched arms, nodes held at Vcm: Ierr from the averaged conductances
    vdd, vcm, duty = 3.3, 1.65, 0.3
    gp1, gp2 = 1 / 600e3, 1 / 601e3
    rd1, rd2 = 240e3, 239e3
    rn = {0: (1 / 760e3, 1 / 765e3), 1: (1 / 782e3, 1 / 787e3)}

    def mu(gn1, gn2):
        def ierr(g1, g2):
            return (vdd - vcm) * (g1 - gn2) + vcm * (g2 - gn1)
        high = ierr(1 / (1 / gp1 + rd1), 1 / (1 / gp2 + rd2))
        return equation.mu_from_currents(high, ierr(gp1, gp2))

    averaged = [(1 - duty) * rn[0][arm] + duty * rn[1][arm] for arm in (0, 1)]
    mix = spread.mixed(duty, [mu(*rn[0])], [mu(*rn[1])])[0]
    assert mix == pytest.approx(mu(*averaged), abs=1e-12)


@pytest.mark.parametrize("duty, low, high", [
    (1.0001, [0.5], [0.6]), (-0.0001, [0.5], [0.6]), (0.5, [0.5, 0.4], [0.6]),
    (0.5, [], []), (math.nan, [0.5], [0.6])])
def test_garbled_mix_fails(duty, low, high):
    with pytest.raises(SpreadError):
        spread.mixed(duty, low, high)


# ---------------------------------------------------------------- errors
def test_error_sense_by_hand():
    # mu above the line reads colder, since mu falls with temperature
    errors = spread.errors_degc([27.5, 37.5], [LINE[0] + LINE[1] * 27.5 - 0.029, TARGET],
                                LINE)
    assert errors == pytest.approx([0.029 / 0.0290040532, 0.0], abs=1e-9)


@pytest.mark.parametrize("temps, mus, line", [
    ([27.5], [0.5, 0.4], LINE), ([27.5], [0.5], (1.5, 0.0)), ([], [], LINE),
    ([27.5], [math.nan], LINE)])
def test_garbled_errors_fail(temps, mus, line):
    with pytest.raises(SpreadError):
        spread.errors_degc(temps, mus, line)


@pytest.mark.parametrize("errors, worst", [
    ([-0.3, 0.2], -0.3), ([0.2, -0.3], -0.3), ([0.3, -0.2], 0.3), ([-0.2, 0.3], 0.3),
    ([0.1, 0.25, -0.2500001], -0.2500001)])
def test_worst_error_either_order(errors, worst):
    assert spread.worst_error(errors) == worst


@pytest.mark.parametrize("errors", [[], [0.1, math.nan], ["0.1"]])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(SpreadError):
        spread.worst_error(errors)


# ---------------------------------------------------------------- fitted line
def test_fitted_line_by_hand():
    # mean T 37.5, mean mu 1.6 / 3; slope (-10 * 0.2667 + 10 * -0.2333) / 200
    offset, slope = spread.fitted_line([27.5, 37.5, 47.5], [0.8, 0.5, 0.3])
    assert slope == pytest.approx(-0.025, abs=1e-12)
    assert offset == pytest.approx(1.6 / 3 + 0.025 * 37.5, abs=1e-12)


def test_fitted_line_of_a_line_is_that_line():
    mus = [LINE[0] + LINE[1] * temp for temp in RANGE]
    assert spread.fitted_line(RANGE, mus) == pytest.approx(LINE, rel=1e-12)


@pytest.mark.parametrize("temps, mus", [
    ([27.5], [0.5]), ([27.5, 37.5], [0.5]), ([37.5, 37.5], [0.5, 0.4]),
    ([27.5, 37.5], [0.5, math.nan]), ([27.5, 37.5], [0.5, 0.5]), ([27.5, "x"], [0.5, 0.4])])
def test_garbled_fit_fails(temps, mus):
    with pytest.raises(SpreadError):
        spread.fitted_line(temps, mus)


# ---------------------------------------------------------------- draws outside
@pytest.mark.parametrize("errors, count", [
    ([0.2, -0.1], 0),
    ([0.2000001, 0.0], 1),
    ([0.0, -0.1000001], 1),
    ([-0.11, 0.15], 1),                # its worst, +0.15, lies inside
    ([0.15, -0.11], 1),
    ([0.199, -0.099], 0),
])
def test_draws_just_past_the_letter_are_counted(errors, count):
    assert spread.count_outside({1: errors, 2: [0.1, 0.0]}, spread.LETTER_FINE) == count
    assert spread.count_outside({2: [0.1, 0.0], 1: errors}, spread.LETTER_FINE) == count


@pytest.mark.parametrize("draws, bounds", [
    ({}, spread.LETTER_FINE), ({1: []}, spread.LETTER_FINE),
    ({1: [0.1, math.nan]}, spread.LETTER_FINE), ({1: [0.1]}, (0.2, -0.1)),
    ([[0.1]], spread.LETTER_FINE)])
def test_garbled_count_fails(draws, bounds):
    with pytest.raises(SpreadError):
        spread.count_outside(draws, bounds)


# ---------------------------------------------------------------- statistics
@pytest.mark.parametrize("draws", [{1: [0.0, 1.0], 2: [2.0, 3.0]},
                                   {2: [2.0, 3.0], 1: [0.0, 1.0]}])
def test_spread_by_hand_either_order(draws):
    result = spread.spread([27.5, 47.5], draws)
    root = math.sqrt(2)
    assert result.means == [1.0, 2.0]
    assert result.sigmas == pytest.approx([root, root])
    assert (result.low, result.low_temp) == (pytest.approx(1 - 3 * root), 27.5)
    assert (result.high, result.high_temp) == (pytest.approx(2 + 3 * root), 47.5)
    assert (result.worst, result.worst_seed, result.worst_temp) == (3.0, 2, 47.5)
    assert (result.least, result.greatest) == (0.0, 3.0)


@pytest.mark.parametrize("draws, worst, seed, temp", [
    ({1: [0.1, -0.4], 2: [0.39, 0.0]}, -0.4, 1, 47.5),
    ({1: [0.1, -0.39], 2: [0.4, 0.0]}, 0.4, 2, 27.5),
])
def test_worst_draw_by_magnitude(draws, worst, seed, temp):
    result = spread.spread([27.5, 47.5], draws)
    assert (result.worst, result.worst_seed, result.worst_temp) == (worst, seed, temp)


@pytest.mark.parametrize("draws", [{1: [0.0, 1.0]}, {1: [0.0, 1.0], 2: [2.0]},
                                   {1: [0.0, 1.0], 2: [2.0, math.inf]}, [[0.0], [1.0]]])
def test_garbled_draws_fail(draws):
    with pytest.raises(SpreadError):
        spread.spread([27.5, 47.5], draws)


# ---------------------------------------------------------------- raw draws
def raw_draw(seed=3, shift=0.0):
    """Codes 0 to 31 a step of 0.15 apart, pwm 1 one step up; mu falls
    0.029 per K over the range."""
    pwm0 = [TARGET - 11.6 * 0.15 + 0.15 * code + shift for code in range(32)]
    pwm1 = [value + 0.15 for value in pwm0]

    def over_range(value):
        return [value - 0.029 * (temp - 37.5) for temp in RANGE]

    codes = (11, 12)
    return {"seed": seed, "sheets": {"rsh_rsil": 7.1, "rsh_rhigh": 1350.0},
            "pwm0": pwm0, "pwm1": pwm1,
            "range": {str(code): [over_range(pwm0[code]), over_range(pwm1[code])]
                      for code in codes}}


def test_evaluate_by_hand():
    result = spread.evaluate(raw_draw(), (TARGET + 0.029 * 37.5, -0.029))
    assert (result["bit5_code"], result["bit12_code"]) == (12, 11)
    assert result["bit12_duty"] == pytest.approx(0.6)
    assert result["bit12_worst"] == pytest.approx(0.0, abs=1e-9)
    # code 12 sits 0.4 of a step above the target: 0.06 / 0.029 degC colder
    assert result["bit5_errors"] == pytest.approx([-0.06 / 0.029] * 5)
    assert result["grid_duty"] == round(0.6 * 128) / 128


@pytest.mark.parametrize("change", ["no range", "garbled", "no sheets"])
def test_evaluate_of_a_garbled_draw_fails(change):
    raw = raw_draw()
    if change == "no range":
        del raw["range"]["12"]
    elif change == "garbled":
        raw["pwm0"][5] = "x"
    else:
        del raw["sheets"]
    with pytest.raises(SpreadError):
        spread.evaluate(raw, (TARGET + 0.029 * 37.5, -0.029))


# ---------------------------------------------------------------- second line
STRAIGHT = (TARGET + 0.029 * 37.5, -0.029)


def shifted(line, shift, slope=None):
    """A line whose value at 37.5 degC lies shift above that of line."""
    slope = line[1] if slope is None else slope
    return (line[0] + line[1] * 37.5 + shift - slope * 37.5, slope)


def test_typical_line_of_a_straight_draw():
    # the 12-bit trim lands on the target, so the fit is the line itself
    assert spread.typical_line(raw_draw(), STRAIGHT) == pytest.approx(STRAIGHT, abs=1e-12)


def test_typical_line_of_a_curved_draw_by_hand():
    # c (T - 37.5)^2 over the five points adds c * 50 to the mean and
    # nothing to the slope, the points lying evenly about 37.5
    raw = raw_draw()
    curve = [0.0004 * (temp - 37.5) ** 2 for temp in RANGE]
    raw["range"] = {code: [[mu + bend for mu, bend in zip(sweep, curve)] for sweep in pair]
                    for code, pair in raw["range"].items()}
    offset, slope = spread.typical_line(raw, STRAIGHT)
    assert slope == pytest.approx(-0.029, abs=1e-12)
    assert offset + slope * 37.5 == pytest.approx(TARGET + 0.0004 * 50, abs=1e-12)


@pytest.mark.parametrize("first, second, codes, duties", [
    (STRAIGHT, shifted(STRAIGHT, 0.03, -0.0295), (11, 11), (0.6, 0.8)),
    (shifted(STRAIGHT, 0.03, -0.0295), STRAIGHT, (11, 11), (0.8, 0.6)),
    (STRAIGHT, shifted(STRAIGHT, 0.075), (11, 12), (0.6, 0.1)),
    (shifted(STRAIGHT, 0.075), STRAIGHT, (12, 11), (0.1, 0.6)),
])
def test_second_trim_follows_its_own_target(first, second, codes, duties):
    # one step is 0.15 of mu, so 0.03 is a fifth of it and 0.075 half
    result = spread.evaluate(raw_draw(), first, second)
    assert (result["bit12_code"], result[spread.SECOND + "bit12_code"]) == codes
    assert (result["bit12_duty"], result[spread.SECOND + "bit12_duty"]) == \
        pytest.approx(duties, abs=1e-9)
    grid = result[spread.SECOND + "grid_code"] + result[spread.SECOND + "grid_duty"]
    assert grid == pytest.approx(codes[1] + duties[1], abs=0.5 / 128)
    assert result[spread.SECOND + "bit12_errors"][RANGE.index(37.5)] == \
        pytest.approx(0.0, abs=1e-9)


def test_steeper_second_line_reads_the_part_warm_when_cold():
    # the part falls 0.029 per K and the line 0.0295, so at 27.5 degC the
    # part lies 0.005 below the line: (-0.005) / (-0.0295) degC warm
    result = spread.evaluate(raw_draw(), STRAIGHT, shifted(STRAIGHT, 0.03, -0.0295))
    expected = [0.005 / 0.0295 * (37.5 - temp) / 10 for temp in RANGE]
    assert result[spread.SECOND + "bit12_errors"] == pytest.approx(expected, abs=1e-9)
    assert result[spread.SECOND + "bit12_worst"] == pytest.approx(0.005 / 0.0295, abs=1e-9)


def test_second_trim_without_its_sweep_fails():
    # code 10 with pwm at 1 is not swept over the range in raw_draw
    with pytest.raises(SpreadError, match="no sweep over the range at code 10"):
        spread.evaluate(raw_draw(), STRAIGHT, shifted(STRAIGHT, -0.1))


def test_trim_codes_name_the_sweeps_to_run():
    assert spread.trim_codes(raw_draw(), STRAIGHT) == {11, 12}
    assert spread.trim_codes(raw_draw(), shifted(STRAIGHT, -0.1)) == {10, 11}


# ---------------------------------------------------------------- data file
def small_data(tmp_path):
    line = STRAIGHT
    second = shifted(line, 0.03, -0.0295)
    results = [spread.evaluate(raw_draw(seed, 0.01 * seed), line, second)
               for seed in (1, 2, 3)]
    path = tmp_path / "process_spread.csv"
    kit = ({"rsh_rsil_norm": 7.0, "rsh_rhigh_norm": 1360.0},
           {"rsh_rsil": 0.0467, "rsh_rhigh": 0.0833})
    spread.write_data(path, results, "spread --draws 3", "block.spice", line, kit, results[0],
                      second)
    return path, results


def test_data_file_round_trip(tmp_path):
    path, results = small_data(tmp_path)
    draws = spread.read_data(path)
    assert [row["seed"] for row in draws] == [1, 2, 3]
    for row, result in zip(draws, results):
        assert row["bit5_code"] == result["bit5_code"] and isinstance(row["bit5_code"], int)
        assert row["bit12_worst"] == pytest.approx(result["bit12_worst"], abs=1e-9)
        assert row[spread.SECOND + "bit12_duty"] == \
            pytest.approx(result[spread.SECOND + "bit12_duty"], abs=1e-9)
        assert isinstance(row[spread.SECOND + "grid_code"], int)


def without_columns(text, prefix):
    """The data file with every column named from prefix on left out."""
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("seed,"))
    keep = lines[header].split(",").index(prefix + "bit5_code")
    return "\n".join(lines[:header] + [",".join(line.split(",")[:keep])
                                       for line in lines[header:]]) + "\n"


def test_report_holds_both_lines(tmp_path):
    path, _ = small_data(tmp_path)
    kit = ({"rsh_rsil_norm": 7.0, "rsh_rhigh_norm": 1360.0},
           {"rsh_rsil": 0.0467, "rsh_rhigh": 0.0833})
    text = spread.report(spread.read_data(path), kit)
    assert text.count("mean - 3 sigma") == 2 and "against the typical extracted line" in text
    # at 47.5 degC each draw reads -0.005 / 0.0295 = -0.17 degC, past -0.1 degC
    assert "master line                                0       0   of 3" in text
    assert "typical extracted line                     3       3   of 3" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# process_spread.csv", "# other.csv", 1),
    lambda text: text.replace("seed,rsh_rsil", "seed,rsil"),
    lambda text: text.rstrip("\n") + ",0.5\n",
    lambda text: text.replace("\n2,", "\n2.5,"),
    lambda text: text.replace("\n3,", "\n2,"),
    lambda text: text.replace("\n2,7.1,", "\n2,7.1x,"),
    lambda text: "\n".join(line for line in text.splitlines()
                           if not line.startswith(("2,", "3,"))),
    lambda text: "",
    lambda text: without_columns(text, spread.SECOND),
    lambda text: text.replace("typical_line_bit12_duty", "typical_line_duty"),
    lambda text: "\n".join(line if not line.startswith("2,") else
                           ",".join(line.split(",")[:-1] + ["0.1.7"])
                           for line in text.splitlines()),
    lambda text: "\n".join(line if not line.startswith("3,") else
                           ",".join(line.split(",")[:-1] + [""])
                           for line in text.splitlines()),
])
def test_garbled_data_file_fails(tmp_path, edit):
    path, _ = small_data(tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(SpreadError):
        spread.read_data(path)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpreadError):
        spread.read_data(tmp_path / "none.csv")


def test_command_without_a_netlist_fails(capsys):
    assert spread.main(["--draws", "2", "--out", "x.csv"]) == 1


# ---------------------------------------------------------------- committed study
def committed():
    text = DATA.read_text()
    line = next(entry for entry in text.splitlines() if entry.startswith("# master line"))
    fields = line.split()
    return spread.read_data(DATA), (float(fields[5]), float(fields[6]))


def committed_second():
    line = next(entry for entry in DATA.read_text().splitlines()
                if entry.startswith(spread.SECOND_TITLE))
    fields = line.split()
    return float(fields[6]), float(fields[7])


def comment_errors(start):
    line = next(entry for entry in DATA.read_text().splitlines() if entry.startswith(start))
    return [float(field) for field in line.split("errors")[-1].split()]


def typical_balance():
    """The typical corner's 12-bit balance, code plus duty, from the file's
    comment line."""
    line = next(entry for entry in DATA.read_text().splitlines()
                if entry.startswith("# typical corner"))
    fields = line.replace(",", "").split()
    code = fields[fields.index("12-bit") + 2]
    duty = fields[fields.index("duty") + 1]
    return int(code) + float(duty)


def test_committed_line_is_the_design_line():
    _, line = committed()
    assert line == pytest.approx(design_line(Sizing(StudyData.load())), rel=1e-8)


def test_committed_trims_hit_the_target_at_37_5():
    # the exact duty balances at 37.5 degC, and k / 128 within half a step of it
    draws, line = committed()
    for row in draws:
        if not row["bit12_bracketed"]:
            continue
        step = (row["mu_pwm1"] - row["mu_pwm0"]) / abs(line[1])
        assert abs(row["bit12_error_37.5"]) < 1e-4
        assert abs(row["grid_error_37.5"]) <= step / 256 + 1e-4
        duty = (line[0] + line[1] * 37.5 - row["mu_pwm0"]) / (row["mu_pwm1"] - row["mu_pwm0"])
        assert row["bit12_duty"] == pytest.approx(duty, abs=1e-6)


def need(sizing, rsil, rhigh, target):
    """Balancing code of the sizing with Rp scaled by the rsil sheet and Rn
    by the rhigh sheet, heads included (about 1 % of each rhigh bar)."""
    rsil, rhigh = rsil / 7.0, rhigh / 1360.0
    rn = equation.rn_for_mu(sizing.rp("typ") * rsil, sizing.rd("typ") * rsil, target)
    return (rn - sizing.fixed("typ") * rhigh) / (sizing.step("typ") * rhigh)


def test_committed_codes_follow_the_sizing_within_one_code():
    # The typical corner's own offset from the sizing (about -0.47 code, the
    # extracted netlist's wiring and switches) is taken out.  The draws sit a
    # further 0.4 code lower on average, because the kit's mismatch models
    # put every rhigh bar about 1 % above the plain model.
    sizing = Sizing(StudyData.load())
    draws, line = committed()
    target = line[0] + line[1] * 37.5
    offset = typical_balance() - need(sizing, 7.0, 1360.0, target)
    assert -0.6 < offset < -0.3
    for row in draws:
        expected = need(sizing, row["rsh_rsil"], row["rsh_rhigh"], target) + offset
        balance = row["bit12_code"] + row["bit12_duty"]
        assert abs(balance - expected) < 1, f"seed {row['seed']}"
        assert abs(row["bit5_code"] - expected) < 1.5, f"seed {row['seed']}"


# ---------------------------------------------------------------- probe tables and decks
PROBES = "v-sweep v(probe_rsh_rsil) v(probe_rsh_rhigh)\n0 7.2 1300\n1 7.2 1300\n"


def test_probe_table_is_read(tmp_path):
    (tmp_path / "sheets.txt").write_text(PROBES)
    assert spread.read_sheets(tmp_path / "sheets.txt") == {"rsh_rsil": 7.2, "rsh_rhigh": 1300.0}


@pytest.mark.parametrize("text, message", [
    (None, "wrote no table"),
    ("v-sweep v(probe_rsh_rsil) v(probe_rsh_rhigh)\n", "no rows"),
    (PROBES.replace("v(probe_rsh_rhigh)", "v(other)"), "no column"),
    (PROBES.replace("1 7.2 1300", "1 7.3 1300"), "2 values"),
    (PROBES.replace("1 7.2 1300", "1 7.2x 1300"), "not a number"),
    (PROBES.replace("1 7.2 1300", "1 7.2"), "fields"),
])
def test_garbled_probe_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sheets.txt").write_text(text)
    with pytest.raises(SpreadError, match=message):
        spread.read_sheets(tmp_path / "sheets.txt")


def test_temperature_deck_alters_the_code_between_sweeps():
    control = spread.temperature_control([11, 12])
    assert control[0].startswith("dc vlevel 0 3 1 temp 27.5 47.5 5")
    assert control.index("alter vcode dc = 12") == 2
    assert not any("alterparam" in line or line == "reset" for line in control)


def test_cached_draw_of_another_netlist_is_run_again(tmp_path):
    raw = raw_draw(seed=4)
    (tmp_path / "result.json").write_text(
        json.dumps({"version": spread.VERSION, "digest": "abc", "result": raw}))
    assert spread.cached(tmp_path, 4, "abc") == raw
    assert spread.cached(tmp_path, 4, "abd") is None
    assert spread.cached(tmp_path, 5, "abc") is None


# ---------------------------------------------------------------- committed second line
def test_committed_second_line_fits_the_typical_corner():
    # the typical corner's mu again from its errors against the master line,
    # printed to 1e-4 degC, and fitted by hand
    _, line = committed()
    errors = comment_errors("# typical corner")
    mus = [line[0] + line[1] * (temp + error) for temp, error in zip(RANGE, errors)]
    count = len(RANGE)
    mean_temp, mean_mu = sum(RANGE) / count, sum(mus) / count
    slope = (sum((temp - mean_temp) * (mu - mean_mu) for temp, mu in zip(RANGE, mus))
             / sum((temp - mean_temp) ** 2 for temp in RANGE))
    offset, second_slope = committed_second()
    assert second_slope == pytest.approx(slope, rel=1e-4)
    assert offset + second_slope * 37.5 == pytest.approx(mean_mu, abs=1e-5)
    assert 1.005 < second_slope / line[1] < 1.015


def test_committed_second_trims_hit_their_target():
    draws, _ = committed()
    second = committed_second()
    target = second[0] + second[1] * 37.5
    for row in draws:
        if not row[spread.SECOND + "bit12_bracketed"]:
            continue
        low, high = row[spread.SECOND + "mu_pwm0"], row[spread.SECOND + "mu_pwm1"]
        step = (high - low) / abs(second[1])
        assert abs(row[spread.SECOND + "bit12_error_37.5"]) < 1e-4
        assert abs(row[spread.SECOND + "grid_error_37.5"]) <= step / 256 + 1e-4
        assert row[spread.SECOND + "bit12_duty"] == pytest.approx((target - low) / (high - low),
                                                                  abs=1e-6)


def test_committed_second_errors_follow_from_the_first():
    # each draw's mu from its errors against the master line, read against
    # the second line, and moved to zero at 37.5 degC by the second trim;
    # the PWM step changes a little over the range, hence 0.01 degC
    draws, line = committed()
    second = committed_second()
    for name in ("bit12", "grid"):
        for row in draws:
            if not (row["bit12_bracketed"] and row[spread.SECOND + "bit12_bracketed"]):
                continue
            moved = [(line[0] + line[1] * (temp + row[f"{name}_error_{temp:g}"]) - second[0])
                     / second[1] - temp for temp in RANGE]
            shift = moved[RANGE.index(37.5)] - row[f"{spread.SECOND}{name}_error_37.5"]
            found = [row[f"{spread.SECOND}{name}_error_{temp:g}"] for temp in RANGE]
            assert found == pytest.approx([error - shift for error in moved], abs=0.01), \
                f"{name} seed {row['seed']}"


def test_committed_typical_corner_keeps_the_sizing_curvature():
    # against its own line and trimmed at 37.5 degC the typical corner is
    # left with the curvature of mu alone, which the sizing model gives too
    sizing = Sizing(StudyData.load())
    code = sizing.code_needed(("typ", "typ"))
    offset, slope = design_line(sizing)
    residual = [(sizing.mu(code, ("typ", "typ"), temp) - offset - slope * temp) / slope
                for temp in RANGE]
    curvature = [value - residual[RANGE.index(37.5)] for value in residual]
    assert curvature[0] > 0.15 and curvature[-1] > 0.15
    assert comment_errors("#   typical corner against it") == pytest.approx(curvature,
                                                                             abs=0.01)


@pytest.mark.parametrize("prefix", [
    pytest.param("", marks=pytest.mark.xfail(strict=True, reason=(
        "against the sizing's master line the mean at 47.5 degC is +0.294 degC, the "
        "curvature of mu and an extracted slope about 1 % steeper"))),
    pytest.param(spread.SECOND, marks=pytest.mark.xfail(strict=True, reason=(
        "against the typical extracted line the curvature of mu alone gives +0.201 degC "
        "at 47.5 degC, just past +0.2 degC"))),
])
def test_committed_12_bit_spread_within_the_letter(prefix):
    draws, _ = committed()
    result = spread.spread(RANGE, spread.errors_of(draws, prefix + "bit12"))
    assert spread.LETTER_FINE[0] <= result.low and result.high <= spread.LETTER_FINE[1]
