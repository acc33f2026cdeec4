# ---------------------------------------------------------------------------
# test_equation.py  equation (3), its inverse and the DC method
# ---------------------------------------------------------------------------
import math

import pytest

from vinebridge.bridge import equation

RP, RD = 600e3, 240e3
VDD = 3.3


# ---------------------------------------------------------------- hand values
def test_balance_at_hand_value():
    # k = 2.5: mu = 6 - 7 Rp / Rn, so Rn = 7 Rp / 5.5 gives mu = 0.5
    assert equation.ratio_k(RP, RD) == 2.5
    assert equation.mu_from_arms(RP, RD, 7 * RP / 5.5) == pytest.approx(0.5, abs=1e-12)


def test_slope_against_ratio_is_minus_2k_plus_2():
    ratio = 0.78
    step = 1e-6
    low = equation.mu_from_arms(RP, RD, RP / ratio)
    high = equation.mu_from_arms(RP, RD, RP / (ratio + step))
    assert (high - low) / step == pytest.approx(-7.0, rel=1e-6)


def test_rising_rp_lowers_mu():
    rn = 7 * RP / 5.5
    assert equation.mu_from_arms(RP * 1.01, RD * 1.01, rn) < 0.5


@pytest.mark.parametrize("mu", [0.0, 0.21, 0.5, 0.79, 1.0])
def test_inverse_round_trip(mu):
    rn = equation.rn_for_mu(RP, RD, mu)
    assert equation.mu_from_arms(RP, RD, rn) == pytest.approx(mu, abs=1e-12)


# ---------------------------------------------------------------- second route
@pytest.mark.parametrize("rn", [520e3, 764e3, 1.1e6])
def test_conductance_form_equals_equation_3(rn):
    mu = equation.mu_from_conductances(1 / (RP + RD), 1 / RP, 1 / rn)
    assert mu == pytest.approx(equation.mu_from_arms(RP, RD, rn), abs=1e-12)


@pytest.mark.parametrize("rn", [520e3, 764e3, 1.1e6])
def test_dc_method_equals_equation_3(rn):
    # outp and outn at VDD / 2, so Ierr = VDD (Gp - Gn) at each level
    high = VDD * (1 / (RP + RD) - 1 / rn)
    low = VDD * (1 / RP - 1 / rn)
    assert equation.mu_from_currents(high, low) == pytest.approx(
        equation.mu_from_arms(RP, RD, rn), abs=1e-12)


def test_unequal_rn_arms_balance_on_mean_conductance():
    # one arm 10 % low, the other 10 % high: the mean conductance decides
    rn = 764e3
    mean = (1 / (0.9 * rn) + 1 / (1.1 * rn)) / 2
    mu = equation.mu_from_conductances(1 / (RP + RD), 1 / RP, mean)
    assert mu < equation.mu_from_arms(RP, RD, rn)


# ---------------------------------------------------------------- sense and bad input
def test_swapped_levels_fail_in_both_forms():
    with pytest.raises(equation.EquationError, match="g_low"):
        equation.mu_from_conductances(1 / RP, 1 / (RP + RD), 1 / 764e3)
    with pytest.raises(equation.EquationError, match="error_low"):
        equation.mu_from_currents(1e-7, -1e-7)


def test_equal_levels_fail():
    with pytest.raises(equation.EquationError):
        equation.mu_from_conductances(1 / RP, 1 / RP, 1 / 764e3)
    with pytest.raises(equation.EquationError):
        equation.mu_from_currents(1e-7, 1e-7)


@pytest.mark.parametrize("bad", [0, -600e3, math.nan, math.inf, "600k", None])
def test_bad_resistance_fails(bad):
    with pytest.raises(equation.EquationError):
        equation.mu_from_arms(bad, RD, 764e3)
    with pytest.raises(equation.EquationError):
        equation.mu_from_arms(RP, RD, bad)


def test_mu_past_2k_plus_1_has_no_rn():
    with pytest.raises(equation.EquationError, match="infinite"):
        equation.rn_for_mu(RP, RD, 6.0)
    assert equation.rn_for_mu(RP, RD, 5.999) > 0
