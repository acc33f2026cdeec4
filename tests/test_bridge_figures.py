# ---------------------------------------------------------------------------
# test_bridge_figures.py  bridge figures against hand values and limits
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import pytest

from vinebridge.bridge import equation
from vinebridge.bridge.figures import (FigureError, arm_resistances, average_current,
                                       by_code, mu_by_code, nonlinearity_degc,
                                       rn1_from_outp, rn2_from_outn,
                                       supply_shift_degc_per_v, trim_figure,
                                       trimmed_error_degc, worst_dnl_lsb,
                                       worst_supply_shift)
from vinebridge.bridge.sizing import Residual

ROOT = Path(__file__).resolve().parents[1]
SPECS = tomllib.loads((ROOT / "signoff" / "bridge.limits.toml").read_text())["spec"]
LIMITS = {spec["name"]: spec["max"] for spec in SPECS}

TEMPS = (27.5, 32.5, 37.5, 42.5, 47.5)
SLOPE = -0.029
VDD   = 3.3
VCM   = 1.65
RP    = 600e3
RD    = 240e3
RN    = 762e3


def straight(slope=SLOPE, mu_at_37=0.5, curve=0.0):
    return [mu_at_37 + slope * (temp - 37.5) + curve * (temp - 37.5) ** 2 for temp in TEMPS]


def bridge_row(code, rp_arm, rn, vdd=VDD, vcm=VCM):
    # branch 1 is Rp arm, outp, Rn arm; branch 2 is Rn arm, outn, Rp arm
    outp = (vdd - vcm) / rp_arm - vcm / rn
    outn = (vdd - vcm) / rn - vcm / rp_arm
    return {"sweep": float(code), "i(vp)": outp, "i(vn)": outn}


# ---------------------------------------------------------------- limits
def test_limits_are_the_locked_values():
    assert (LIMITS["nonlinearity"], LIMITS["trim_coverage"], LIMITS["trim_dnl"],
            LIMITS["supply_sensitivity"], LIMITS["supply_current"]) == (0.25, 0.5, 0.5,
                                                                        0.02, 6)


@pytest.mark.parametrize("scale, passes", [(0.996, True), (1.004, False)])
def test_nonlinearity_just_past_the_limit(scale, passes):
    # a parabola c (T - 37.5)^2 leaves 50 |c| from the line over the five points
    curve = scale * LIMITS["nonlinearity"] * abs(SLOPE) / 50
    error, _ = nonlinearity_degc(TEMPS, straight(curve=curve))
    assert (error <= LIMITS["nonlinearity"]) is passes


@pytest.mark.parametrize("mus, passes, saturated", [
    ({0: 0.0, 1: 0.2, 2: 0.4002, 3: 0.6002}, True, False),
    ({0: 0.1999, 1: 0.2999, 2: 0.3999, 3: 0.4999}, False, True),
    ({0: 0.6001, 1: 0.7001, 2: 0.8001, 3: 0.9001}, False, True),
])
def test_trim_coverage_just_past_the_limit(mus, passes, saturated):
    value, _, results = trim_figure({"res_typ": mus})
    assert (value <= LIMITS["trim_coverage"]) is passes
    assert results["res_typ"].saturated is saturated
    assert math.isfinite(value)


def test_saturation_by_less_than_an_ulp_still_fails():
    value, _, results = trim_figure({"res_wcs": {0: -9.5, 1: math.nextafter(0.5, 0)}})
    assert value > LIMITS["trim_coverage"]
    assert results["res_wcs"] == Residual(1, value, True)


@pytest.mark.parametrize("unit, passes", [(1.52, True), (1.53, False)])
def test_trim_dnl_just_past_the_limit(unit, passes):
    # one unit u among 31 gives DNL 30 (u - 1) / (30 + u), 0.5 at u = 1.5254
    steps = [1.0] * 31
    steps[12] = unit
    worst, step = worst_dnl_lsb(string(steps))
    assert worst == pytest.approx(30 * (unit - 1) / (30 + unit), rel=1e-12)
    assert (worst <= LIMITS["trim_dnl"]) is passes
    assert step == 12


@pytest.mark.parametrize("scale, passes", [(0.995, True), (1.005, False)])
def test_supply_sensitivity_just_past_the_limit(scale, passes):
    shift = scale * LIMITS["supply_sensitivity"] * 0.9 * abs(SLOPE)
    figure = supply_shift_degc_per_v(0.5, 0.5 + shift, 2.7, 3.6, SLOPE)
    assert figure == pytest.approx(scale * LIMITS["supply_sensitivity"], rel=1e-12)
    assert (figure <= LIMITS["supply_sensitivity"]) is passes


@pytest.mark.parametrize("i_low, passes", [(7.4e-6, True), (7.6e-6, False)])
def test_supply_current_just_past_the_limit(i_low, passes):
    # 0.75 x 5.5 uA + 0.25 x 7.5 uA is exactly 6 uA
    figure = average_current(-5.5e-6, -i_low) * 1e6
    assert figure == pytest.approx(4.125 + 0.25 * i_low * 1e6, rel=1e-12)
    assert (figure <= LIMITS["supply_current"]) is passes


# ---------------------------------------------------------------- mu
def test_mu_by_code_against_equation_3():
    rn_by_code = {0: RN, 1: 785e3, 2: 810e3}
    high = [bridge_row(code, RP + RD, rn) for code, rn in rn_by_code.items()]
    low = [bridge_row(code, RP, rn) for code, rn in rn_by_code.items()]
    mus = mu_by_code(high, low)
    assert list(mus) == [0, 1, 2]
    for code, rn in rn_by_code.items():
        assert mus[code] == pytest.approx(equation.mu_from_arms(RP, RD, rn), abs=1e-9)
    assert mus[0] == pytest.approx(6 - 7 * RP / RN, abs=1e-9)


def test_swapped_levels_fail():
    high = [bridge_row(0, RP + RD, RN)]
    low = [bridge_row(0, RP, RN)]
    with pytest.raises(FigureError, match="error_low"):
        mu_by_code(low, high)


@pytest.mark.parametrize("high_codes, low_codes, match", [
    ((0, 1), (0, 2), "differ"),
    ((0, 0.5), (0, 0.5), "whole code"),
    ((0, 0), (0, 0), "twice"),
    ((0, 1e-10), (0, 1), "twice"),
    ((), (), "no rows"),
])
def test_bad_codes_fail(high_codes, low_codes, match):
    high = [bridge_row(code, RP + RD, RN) for code in high_codes]
    low = [bridge_row(code, RP, RN) for code in low_codes]
    with pytest.raises(FigureError, match=match):
        mu_by_code(high, low)


def test_code_within_tolerance_is_whole():
    assert by_code([{"sweep": 2.0000000001, "i(vp)": 1.0}], "i(vp)") == {2: 1.0}


def test_missing_column_fails():
    with pytest.raises(FigureError, match="columns"):
        by_code([{"sweep": 0.0}], "i(vn)")


# ---------------------------------------------------------------- linearity
def test_exact_line_has_no_nonlinearity():
    error, slope = nonlinearity_degc(TEMPS, straight())
    assert error == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(SLOPE, rel=1e-12)


def test_parabola_by_hand():
    # residuals 25 c (2, -1, -2, -1, 2), so 50 x 1e-4 / 0.029 degC
    error, slope = nonlinearity_degc(TEMPS, straight(curve=1e-4))
    assert error == pytest.approx(0.005 / 0.029, rel=1e-9)
    assert slope == pytest.approx(SLOPE, rel=1e-9)


@pytest.mark.parametrize("temps, mus", [
    (TEMPS, [0.5] * 5),
    ((), ()),
    (TEMPS[:2], straight()[:2]),
    (TEMPS, straight()[:4]),
    ((27.5, 32.5, 32.5, 42.5, 47.5), straight()),
    ((47.5, 42.5, 37.5, 32.5, 27.5), straight()),
    (TEMPS, straight()[:4] + [math.nan]),
    ((27.5, 32.5, math.inf, 42.5, 47.5), straight()),
    (TEMPS, "0.5"),
])
def test_bad_temperature_sweep_fails(temps, mus):
    with pytest.raises(FigureError):
        nonlinearity_degc(temps, mus)


def test_trimmed_error_by_hand():
    offset = 0.5 - SLOPE * 37.5
    mus = straight()
    assert trimmed_error_degc(TEMPS, mus, offset, SLOPE)[0] == pytest.approx(0, abs=1e-9)
    mus[1] += 0.0029
    error, temp = trimmed_error_degc(TEMPS, mus, offset, SLOPE)
    assert (error, temp) == (pytest.approx(0.1, rel=1e-9), 32.5)


@pytest.mark.parametrize("first, last, expected", [
    (0.0029, 0.0058, (0.2, 47.5)),
    (0.0058, 0.0029, (0.2, 27.5)),
    (-0.0058, 0.0029, (0.2, 27.5)),
])
def test_worst_trimmed_error_in_both_orders(first, last, expected):
    mus = straight()
    mus[0] += first
    mus[-1] += last
    error, temp = trimmed_error_degc(TEMPS, mus, 0.5 - SLOPE * 37.5, SLOPE)
    assert (error, temp) == (pytest.approx(expected[0], rel=1e-9), expected[1])


@pytest.mark.parametrize("offset, slope", [(1.5875, 0.0), (math.nan, SLOPE),
                                           (1.5875, math.inf)])
def test_bad_trimmed_line_fails(offset, slope):
    with pytest.raises(FigureError):
        trimmed_error_degc(TEMPS, straight(), offset, slope)


# ---------------------------------------------------------------- trim residual
NEAR = {0: 0.0, 1: 0.2, 2: 0.45, 3: 0.65}      # 0.05 / 0.2 = 0.25
FAR = {0: 0.0, 1: 0.2, 2: 0.41, 3: 0.61}       # 0.09 / 0.2 = 0.45


@pytest.mark.parametrize("settings, expected", [
    ({"rsil 6.02 / rhigh 1700": NEAR, "res_wcs": FAR}, (0.45, "res_wcs")),
    ({"res_wcs": FAR, "rsil 6.02 / rhigh 1700": NEAR}, (0.45, "res_wcs")),
    ({"res_wcs": NEAR, "rsil 6.02 / rhigh 1700": FAR}, (0.45, "rsil 6.02 / rhigh 1700")),
])
def test_worst_residual_in_both_orders(settings, expected):
    value, name, results = trim_figure(settings)
    assert (value, name) == (pytest.approx(expected[0], rel=1e-9), expected[1])
    assert set(results) == set(settings)


def test_saturated_setting_reports_its_distance():
    # 0.5 lies 0.3 beyond code 3 with an end step of 0.2: 0.5 + 1.5 LSB
    settings = {"res_typ": NEAR, "res_bcs": {0: -0.4, 1: -0.2, 2: 0.0, 3: 0.2}}
    value, name, results = trim_figure(settings)
    assert (value, name) == (pytest.approx(2.0, rel=1e-9), "res_bcs")
    assert results["res_bcs"] == Residual(3, pytest.approx(2.0, rel=1e-9), True)
    assert results["res_typ"] == Residual(2, pytest.approx(0.25, rel=1e-9), False)


def test_saturated_below_the_first_code():
    # 0.5 lies 0.1 below code 0 with a first step of 0.4: 0.5 + 0.25 LSB
    value, _, results = trim_figure({"res_wcs": {0: 0.6, 1: 1.0, 2: 1.1}})
    assert value == pytest.approx(0.75, rel=1e-9)
    assert results["res_wcs"].code == 0 and results["res_wcs"].saturated


@pytest.mark.parametrize("settings", [
    {},
    {"res_typ": {0: 0.2}},
    {"res_typ": {0: 0.6, 1: 0.4}},
    {"res_typ": {0.0: 0.2, 1.0: 0.8}},
    {"res_typ": {0: 0.2, 1: math.inf}},
    {"res_typ": [0.2, 0.8]},
])
def test_bad_trim_sweep_fails(settings):
    with pytest.raises(FigureError):
        trim_figure(settings)


# ---------------------------------------------------------------- arms
PLANTED = {0: 500e3, 1: 522.7e3, 2: 545.1e3, 3: 568.3e3}


@pytest.mark.parametrize("vdd, vcm", [(3.3, 1.65), (2.7, 1.35), (3.3, 1.2)])
def test_arm_resistances_from_planted_values(vdd, vcm):
    # with the Rn arms open only the Rp arms reach the nodes
    outp = {code: (vdd - vcm) / RP - vcm / rn for code, rn in PLANTED.items()}
    outn = {code: (vdd - vcm) / rn - vcm / RP for code, rn in PLANTED.items()}
    rn1 = rn1_from_outp(outp, (vdd - vcm) / RP, vcm)
    rn2 = rn2_from_outn(outn, -vcm / RP, vdd, vcm)
    for code, rn in PLANTED.items():
        assert rn1[code] == pytest.approx(rn, rel=1e-9)
        assert rn2[code] == pytest.approx(rn, rel=1e-9)


def test_general_form_takes_the_signed_voltage():
    currents = {0: -1e-6, 1: -2e-6}
    assert arm_resistances(currents, 0.0, -1.0) == {0: pytest.approx(1e6),
                                                    1: pytest.approx(0.5e6)}


def test_swapped_nodes_fail():
    outn = {code: (VDD - VCM) / rn - VCM / RP for code, rn in PLANTED.items()}
    with pytest.raises(FigureError, match="not a resistance"):
        rn1_from_outp(outn, -VCM / RP, VCM)


@pytest.mark.parametrize("currents, open_current, volts", [
    ({}, 0.0, 1.0),
    ({0: 1e-6}, 1e-6, 1.0),
    ({0: 1e-6}, 0.0, 0.0),
    ({0: math.nan}, 0.0, 1.0),
    ({0: 1e-6}, math.inf, 1.0),
    ([1e-6], 0.0, 1.0),
])
def test_bad_arm_currents_fail(currents, open_current, volts):
    with pytest.raises(FigureError):
        arm_resistances(currents, open_current, volts)


@pytest.mark.parametrize("vdd, vcm", [(3.3, 0.0), (3.3, 3.3), (3.3, -1.0)])
def test_bad_common_mode_fails(vdd, vcm):
    with pytest.raises(FigureError, match="vcm"):
        rn2_from_outn({0: 1e-6}, 0.0, vdd, vcm)
    if vcm <= 0:
        with pytest.raises(FigureError, match="vcm"):
            rn1_from_outp({0: -1e-6}, 0.0, vcm)


# ---------------------------------------------------------------- dnl
def string(steps, start=500e3, unit=22.7e3):
    values = [start]
    for step in steps:
        values.append(values[-1] + step * unit)
    return values


def test_dnl_of_one_planted_unit():
    # LSB = 31.3 / 31 units: 1.3 reads 9 / 31.3, each 1.0 reads -0.3 / 31.3
    steps = [1.0] * 31
    steps[7] = 1.3
    values = string(steps)
    worst, step = worst_dnl_lsb(values)
    assert (worst, step) == (pytest.approx(9 / 31.3, rel=1e-9), 7)
    lsb = (values[-1] - values[0]) / 31
    assert (values[1] - values[0]) / lsb - 1 == pytest.approx(-0.3 / 31.3, rel=1e-9)


def test_dnl_of_a_short_unit():
    steps = [1.0] * 31
    steps[30] = 0.7
    assert worst_dnl_lsb(string(steps)) == (pytest.approx(9 / 30.7, rel=1e-9), 30)


def test_dnl_of_a_shorted_unit():
    # a unit shorted is a step of zero, DNL -1, as the short_trim_tap_dnl fault
    steps = [1.0] * 31
    steps[15] = 0.0
    lsb = 30 / 31
    assert worst_dnl_lsb(string(steps)) == (pytest.approx(1.0, rel=1e-9), 15)
    assert worst_dnl_lsb(string(steps))[0] > LIMITS["trim_dnl"]
    assert 1 / lsb - 1 < LIMITS["trim_dnl"]


def test_dnl_of_a_falling_step():
    assert worst_dnl_lsb([500e3, 520e3, 510e3, 540e3]) == (pytest.approx(1.75), 1)


@pytest.mark.parametrize("first, second, expected", [
    (1.3, 1.2, 5),
    (1.2, 1.3, 20),
])
def test_worst_dnl_step_in_both_orders(first, second, expected):
    steps = [1.0] * 31
    steps[5], steps[20] = first, second
    assert worst_dnl_lsb(string(steps))[1] == expected


def test_dnl_from_a_code_map():
    values = string([1.0, 1.0, 2.0])
    mapped = {code: value for code, value in zip((3, 1, 0, 2), (values[3], values[1],
                                                                 values[0], values[2]))}
    assert worst_dnl_lsb(mapped) == worst_dnl_lsb(values)


@pytest.mark.parametrize("values", [
    [],
    [500e3],
    [500e3, 500e3],
    [500e3, 480e3, 490e3],
    [500e3, math.nan, 540e3],
    {1: 500e3, 2: 520e3},
    "500e3",
])
def test_bad_string_fails(values):
    with pytest.raises(FigureError):
        worst_dnl_lsb(values)


# ---------------------------------------------------------------- supply
def test_supply_shift_by_hand():
    # 0.0029 of mu over 0.9 V is 0.1 degC over 0.9 V
    assert supply_shift_degc_per_v(0.5, 0.4971, 2.7, 3.6, SLOPE) == pytest.approx(0.1 / 0.9)


@pytest.mark.parametrize("cases, expected", [
    ({"pwm 0": (0.5, 0.5003, 2.7, 3.6, SLOPE), "pwm 1": (0.5, 0.5001, 2.7, 3.6, SLOPE)},
     "pwm 0"),
    ({"pwm 0": (0.5, 0.5001, 2.7, 3.6, SLOPE), "pwm 1": (0.5, 0.5003, 2.7, 3.6, SLOPE)},
     "pwm 1"),
    ({"pwm 1": (0.5, 0.5001, 2.7, 3.6, SLOPE), "pwm 0": (0.5, 0.4997, 2.7, 3.6, SLOPE)},
     "pwm 0"),
])
def test_worst_supply_case_in_both_orders(cases, expected):
    worst, name, shifts = worst_supply_shift(cases)
    assert name == expected
    assert worst == pytest.approx(0.0003 / 0.029 / 0.9, rel=1e-6)
    assert set(shifts) == {"pwm 0", "pwm 1"}


@pytest.mark.parametrize("arguments", [
    (0.5, 0.5001, 3.6, 2.7, SLOPE),
    (0.5, 0.5001, 2.7, 2.7, SLOPE),
    (0.5, 0.5001, 2.7, 3.6, 0.0),
    (0.5, math.nan, 2.7, 3.6, SLOPE),
])
def test_bad_supply_case_fails(arguments):
    with pytest.raises(FigureError):
        supply_shift_degc_per_v(*arguments)
    with pytest.raises(FigureError, match="pwm 0"):
        worst_supply_shift({"pwm 0": arguments})


@pytest.mark.parametrize("cases", [{}, {"pwm 0": (0.5, 0.5001, 2.7, 3.6)}, {"pwm 0": "0.5"}])
def test_bad_supply_cases_fail(cases):
    with pytest.raises(FigureError):
        worst_supply_shift(cases)


# ---------------------------------------------------------------- current
def test_average_current_by_hand():
    # 0.75 x 4 uA + 0.25 x 6 uA
    assert average_current(4e-6, 6e-6) == pytest.approx(4.5e-6, rel=1e-12)
    assert average_current(-4e-6, -6e-6) == pytest.approx(4.5e-6, rel=1e-12)


@pytest.mark.parametrize("mu, expected", [(0.75, 4.25e-6), (0.25, 4.75e-6),
                                          (1.0, 4e-6), (0.0, 5e-6)])
def test_average_current_sense_of_mu(mu, expected):
    # a 1 holds level H for the whole period, so more ones draw less current
    assert average_current(4e-6, 6e-6, mu) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i_high, i_low, mu", [
    (6e-6, 4e-6, 0.5),
    (4e-6, 4e-6, 0.5),
    (4e-6, -6e-6, 0.5),
    (0.0, 6e-6, 0.5),
    (4e-6, 6e-6, 1.5),
    (4e-6, 6e-6, -0.1),
    (4e-6, math.inf, 0.5),
])
def test_bad_currents_fail(i_high, i_low, mu):
    with pytest.raises(FigureError):
        average_current(i_high, i_low, mu)
