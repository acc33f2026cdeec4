# ---------------------------------------------------------------------------
# test_sizing.py  bridge sizing against the hand values of the plan
# ---------------------------------------------------------------------------
import math

import pytest

from vinebridge.bridge import sizing as sizing_module
from vinebridge.bridge.sizing import (CODES, HIGH_PAIR, LOW_PAIR, PAIRS, RANGE, Residual,
                                      Sizing, SizingError, drawn_with, trim_residual,
                                      worst_margin)
from vinebridge.cells import CELLS
from vinebridge.study import StudyData, StudyError


@pytest.fixture(scope="module")
def data():
    return StudyData.load()


@pytest.fixture(scope="module")
def sized(data):
    return Sizing(data)


# ---------------------------------------------------------------- arms
def test_k_is_exactly_two_and_a_half(sized):
    assert sized.rp_units / sized.rd_units == 2.5
    assert sized.rp("typ") / sized.rd("typ") == pytest.approx(2.5)


def test_rp_near_600_kohm(sized):
    assert sized.rp("typ") == pytest.approx(600e3, rel=0.005)


def test_rn_at_balance_by_hand(sized):
    # mu = 0.5 at k = 2.5 needs Rp / Rn = 5.5 / 7
    assert sized.rp("typ") / sized.rn_balance("typ") == pytest.approx(5.5 / 7)


def test_step_near_plan(sized):
    # about 22.7 kOhm drawn, 3.0 % of Rn, in 8 segments of about 61.4 kOhm
    assert sized.step("typ") == pytest.approx(22.7e3, rel=0.03)
    assert sized.fixed("typ") / 8 == pytest.approx(61.4e3, rel=0.03)
    assert 0.027 < sized.step("typ") / sized.rn_balance("typ") < 0.032


def test_primitive_cells_draw_the_sized_units(sized):
    rsil, rhigh = CELLS["rsil_array"], CELLS["rhigh_array"]
    assert (rsil.w, rsil.l) == (sizing_module.RSIL_WIDTH, sizing_module.RSIL_LENGTH)
    assert (rhigh.w, rhigh.l) == (sizing_module.RHIGH_WIDTH, sized.unit_length)
    assert rhigh.units == {"A": CODES, "B": CODES}


# ---------------------------------------------------------------- codes
@pytest.mark.parametrize("corner, code", [("wcs", 9), ("typ", 12), ("bcs", 17)])
def test_codes_at_res_corners(sized, corner, code):
    assert sized.code_needed((corner, corner)) == pytest.approx(code, abs=0.5)


def test_margin_at_both_ends_over_nine_pairs(sized):
    room, pair, side = worst_margin({pair: sized.code_needed(pair) for pair in PAIRS})
    assert room >= 1.0
    assert sized.code_needed(LOW_PAIR) == pytest.approx(1.5, abs=0.05)
    assert sized.code_needed(HIGH_PAIR) == pytest.approx(CODES - 1.5, abs=0.05)


@pytest.mark.parametrize("pair", PAIRS)
def test_bracketing_codes_keep_mu_inside_the_range(sized, pair):
    low, high = sized.bracket(pair)
    assert low <= sized.code_needed(pair) <= high
    for code in (low, high):
        for temp in (RANGE[0], RANGE[-1]):
            assert 0 < sized.mu(code, pair, temp) < 1


@pytest.mark.parametrize("pair", PAIRS)
def test_no_pair_saturates(sized, pair):
    residual = sized.residual(pair)
    assert not residual.saturated
    assert residual.lsb <= 0.5


def test_short_rn_arm_runs_past_the_string(sized):
    # two of the 8 segments missing from one arm, at rsil 7.98, rhigh 1020
    assert HIGH_PAIR == ("wcs", "bcs")
    assert sized.short_arm_code() - CODES >= 0.5


def test_short_rn_arm_moves_the_balance_by_about_one_segment(sized):
    shift = sized.short_arm_code(("typ", "typ")) - sized.code_needed(("typ", "typ"))
    segment = sized.fixed("typ") / 8 / sized.step("typ")
    assert shift == pytest.approx(segment, rel=0.1)


def test_temperature_line(sized):
    slope, span, linearity = sized.temperature_line()
    assert slope == pytest.approx(-0.029, abs=0.001)
    assert span == pytest.approx(0.58, abs=0.02)
    assert linearity < 0.15


def test_slope_by_hand(data, sized):
    # dmu/dT = -(2k + 2) Rp/Rn d(Rp/Rn)/dT / (Rp/Rn), with the study's ratio slope
    ratio_slope = data.pairs[("rsil/rhigh", "typ")]["slope_pct_per_k"] / 100
    slope, _, _ = sized.temperature_line()
    assert slope == pytest.approx(-7 * (5.5 / 7) * ratio_slope, rel=0.02)


# ---------------------------------------------------------------- current
def test_current_by_hand(sized):
    # 2 x 3.3 V x (0.75 / (600 + 240 + 764) kOhm + 0.25 / (600 + 764) kOhm)
    average, level_low = sized.current("typ")
    assert average == pytest.approx(4.30e-6, rel=0.02)
    assert level_low == pytest.approx(2 * 3.3 / 1364e3, rel=0.02)


def test_current_at_res_bcs(sized):
    average, level_low = sized.current("bcs")
    assert average <= 5.3e-6
    assert level_low > average


# ---------------------------------------------------------------- end term
def test_card_end_term_moves_codes_down(sized):
    card = drawn_with(sized, "card")
    for corner in ("wcs", "typ", "bcs"):
        shift = card.code_needed((corner, corner)) - sized.code_needed((corner, corner))
        assert -1.0 < shift < -0.2
    assert card.code_needed(LOW_PAIR) >= 1.0


def test_drawn_with_keeps_the_geometry(sized):
    card = drawn_with(sized, "card")
    assert (card.rp_units, card.rd_units, card.segment_bars, card.segment_length,
            card.unit_length) == (sized.rp_units, sized.rd_units, sized.segment_bars,
                                  sized.segment_length, sized.unit_length)


# ---------------------------------------------------------------- residual
# mu steps shrinking by about 8 % per code, as at the low sheet pair
SHRINKING = {0: 0.049, 1: 0.355, 2: 0.636, 3: 0.894}


def test_residual_over_the_bracketing_step():
    # 0.5 lies between codes 1 and 2, nearer 2: 0.136 / 0.281 = 0.484, while
    # over the step from 2 to 3 it would read 0.527
    residual = trim_residual(SHRINKING)
    assert residual == Residual(2, pytest.approx(0.136 / 0.281), False)
    assert 0.136 / (0.894 - 0.636) > 0.5


def test_residual_nearest_lower_code():
    # the mirror case: 0.5 nearer code 1 than code 2
    mirrored = {0: 0.106, 1: 0.364, 2: 0.645, 3: 0.951}
    residual = trim_residual(mirrored)
    assert residual == Residual(1, pytest.approx(0.136 / 0.281), False)


def test_residual_tie_takes_the_lower_code():
    assert trim_residual({0: 0.25, 1: 0.75}).code == 0


@pytest.mark.parametrize("mu_top, saturated", [(0.4999, True), (0.5001, False)])
def test_saturation_just_past_the_top(mu_top, saturated):
    values = {code: mu_top - 0.1 * (CODES - code) for code in range(CODES + 1)}
    residual = trim_residual(values)
    assert residual.saturated is saturated
    if saturated:
        assert residual.code == CODES and math.isinf(residual.lsb)


@pytest.mark.parametrize("mu_bottom, saturated", [(0.5001, True), (0.4999, False)])
def test_saturation_just_past_the_bottom(mu_bottom, saturated):
    values = {code: mu_bottom + 0.1 * code for code in range(CODES + 1)}
    residual = trim_residual(values)
    assert residual.saturated is saturated
    if saturated:
        assert residual.code == 0 and math.isinf(residual.lsb)


@pytest.mark.parametrize("values", [
    {0: 0.2},
    {0: 0.2, 2: 0.8},
    {0: 0.2, 1: 0.1, 2: 0.8},
    {0: 0.2, 1: float("nan"), 2: 0.8},
    {0: 0.2, 1: "0.5", 2: 0.8},
])
def test_garbled_codes_fail(values):
    with pytest.raises(SizingError):
        trim_residual(values)


def test_saturated_pair_in_the_sizing(data):
    # a trim string with no room reports saturation at the high pair
    narrow = Sizing(data, rp_units=295, rd_units=118, segment_bars=3,
                    segment_length=14.135, unit_length=5.0)
    assert narrow.residual(HIGH_PAIR).saturated
    assert narrow.residual(HIGH_PAIR).lsb > 0.5


# ---------------------------------------------------------------- worst margin
@pytest.mark.parametrize("needs, expected", [
    ({("a", "b"): 2.0, ("c", "d"): 3.0}, (2.0, ("a", "b"), "low")),
    ({("c", "d"): 3.0, ("a", "b"): 2.0}, (2.0, ("a", "b"), "low")),
    ({("a", "b"): 29.5, ("c", "d"): 2.0}, (1.5, ("a", "b"), "high")),
    ({("c", "d"): 2.0, ("a", "b"): 29.5}, (1.5, ("a", "b"), "high")),
    ({("a", "b"): -0.5}, (-0.5, ("a", "b"), "low")),
])
def test_worst_margin_in_both_orders(needs, expected):
    assert worst_margin(needs) == expected


@pytest.mark.parametrize("needs", [{}, {("a", "b"): float("inf")}, {("a", "b"): None}])
def test_worst_margin_bad_input(needs):
    with pytest.raises(SizingError):
        worst_margin(needs)


# ---------------------------------------------------------------- bad input
def test_unknown_end_term_fails(data):
    with pytest.raises(SizingError, match="neither"):
        Sizing(data, end="magic")


def test_negative_switch_fails(data):
    with pytest.raises(SizingError, match="switch_ohm"):
        Sizing(data, switch_ohm=-1.0)


def test_missing_data_file_fails(tmp_path, capsys):
    assert sizing_module.main(["--data", str(tmp_path / "none.csv")]) == 1
    assert "make study" in capsys.readouterr().err


def test_garbled_data_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.csv"
    path.write_text("# resistor_study.csv\ntable,subject\n")
    assert sizing_module.main(["--data", str(path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_unknown_model_in_data_fails(data):
    with pytest.raises(StudyError, match="unknown resistor model"):
        data.resistance("nokit", 1.0, 10.0, 37.5, "typ")


def test_table_prints(capsys):
    assert sizing_module.main([]) == 0
    text = capsys.readouterr().out
    assert "short_rn_arm" in text and "worst margin" in text and "card end term" in text
