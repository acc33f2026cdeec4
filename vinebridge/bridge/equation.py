# ---------------------------------------------------------------------------
# equation.py  bitstream average of the bridge, equation (3)
# ---------------------------------------------------------------------------
"""Balance of the cross-connected bridge with its return-to-zero series DAC.

Each Rp arm is Rp at level L and Rp + RD at level H, with k = Rp / RD.  The
first half of every clock period is H for a 1 and L for a 0, the second
half is H.  With Vcm = VDD / 2 the loop balances the time average of the Rp
arms' conductance against the mean conductance of the two Rn arms, so

    mu = (2k + 1) - (2k + 2) Rp / Rn

as in "A 6.6-uW Wheatstone-Bridge Temperature Sensor for Biomedical
Applications", section II-A, equation (3).  Every resistance is an arm's
value with its switches.
"""

import math


class EquationError(ValueError):
    """A resistance, conductance or current that gives no balance."""


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EquationError(f"{name}: {value!r} is not a positive finite value")


def ratio_k(rp, rd):
    _positive(rp=rp, rd=rd)
    return rp / rd


def mu_from_arms(rp, rd, rn):
    """Equation (3)."""
    _positive(rp=rp, rd=rd, rn=rn)
    k = rp / rd
    return (2 * k + 1) - (2 * k + 2) * rp / rn


def rn_for_mu(rp, rd, mu):
    """Inverse of equation (3): the Rn arm that balances at mu."""
    _positive(rp=rp, rd=rd)
    if not isinstance(mu, (int, float)) or not math.isfinite(mu):
        raise EquationError(f"mu: {mu!r} is not a finite value")
    k = rp / rd
    if mu >= 2 * k + 1:
        raise EquationError(f"mu: {mu} needs an infinite Rn at k = {k:g}")
    return (2 * k + 2) * rp / (2 * k + 1 - mu)


def mu_from_conductances(g_high, g_low, g_n):
    """Balance on conductances: the Rp arm at H and L against the mean
    conductance of the Rn arms, (Gn1 + Gn2) / 2 where they differ."""
    _positive(g_high=g_high, g_low=g_low, g_n=g_n)
    if g_low <= g_high:
        raise EquationError(f"g_low {g_low} must exceed g_high {g_high}, "
                            "because level H holds RD in the arm")
    return (g_high + g_low - 2 * g_n) / (g_low - g_high)


def mu_from_currents(error_high, error_low):
    """Settled DC method: the error currents Ierr at levels H and L."""
    for name, value in (("error_high", error_high), ("error_low", error_low)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EquationError(f"{name}: {value!r} is not a finite current")
    if error_low <= error_high:
        raise EquationError(f"error_low {error_low} must exceed error_high {error_high}, "
                            "because level L draws more current through the Rp arm")
    return (error_high + error_low) / (error_low - error_high)
