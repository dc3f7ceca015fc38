"""The paper's small-signal equations (Yu, Yang, Chung, Sensors 18(2):393, 2018, eqs. (14)-(23)),
as plain functions of named parameters. The sizing module and the paper comparison both call
these, so our design and the paper's Table 3 are judged by the same arithmetic.

Units: S, Ohm, F, rad/s unless stated."""
from __future__ import annotations

import math


def par(*r):
    """Parallel combination of resistances (inf allowed)."""
    g = sum(0.0 if math.isinf(x) else 1.0 / x for x in r)
    return math.inf if g == 0 else 1.0 / g


def w_zg(Cf, Rf):
    """(18) booster zero."""
    return 1.0 / (Cf * Rf)


def w_pg(roa1, Cf, gmb, roa2, Rm):
    """(19) booster dominant pole (Miller-multiplied Cf at the booster's first-stage output)."""
    return 1.0 / (roa1 * Cf * gmb * par(roa2, Rm))


def w_p1(roB, CL):
    """(20) output node pole."""
    return 1.0 / (roB * CL)


def w_p2(Rm, ro1, roa2, C1, Cm, C2):
    """(21) node-A pole: (Rm || ro1 || roa2)(C1 || Cm + C2)."""
    c_series = C1 * Cm / (C1 + Cm) if C1 > 0 else 0.0
    return 1.0 / (par(Rm, ro1, roa2) * (c_series + C2))


def rm_loop(gmv, gmf, Rv):
    """(23) inter-stage load realised by a feedback loop."""
    return 1.0 / gmv + 2.0 / (gmf * Rv * gmv)


def dc_gain(gma, roa1, gmb, roa2, Rm, gm2, ro2, gmB, roB):
    """(17) DC gain (V/V)."""
    return gma * roa1 * gmb * par(roa2, Rm) * gm2 * ro2 * gmB * roB


def ugb(gma, Rf, gm1, gmb, gm2, ro2, gmB, CL):
    """Unity-gain angular frequency above the booster zero: the Cf-Rf branch gives gma*Rf at node A
    per unit input, the AC-coupled first stage adds gm1/gmb; node B gains gm2*ro2 and the follower
    gmB drives CL (measured form of eq. (17) above w_zg, amplifier-design-facts.md)."""
    return (gma * Rf + gm1 / gmb) * gm2 * ro2 * gmB / CL


def phase_margin(wu, poles, zeros=()):
    """(22) generalised: 180 - sum atan(wu/p) + sum atan(wu/z), degrees (LHP poles/zeros)."""
    ph = sum(math.degrees(math.atan(wu / p)) for p in poles)
    ph -= sum(math.degrees(math.atan(wu / z)) for z in zeros)
    return 180.0 - ph


def unity_crossing(gain_fn, w_lo=1.0, w_hi=1e10):
    """Frequency where |gain_fn(jw)| = 1, by bisection on log w (gain_fn returns a complex)."""
    lo, hi = math.log(w_lo), math.log(w_hi)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if abs(gain_fn(math.exp(mid))) > 1:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def loop_gain(w, a0, poles, zeros):
    """A0 * prod(1 + s/z) / prod(1 + s/p) at s = jw."""
    s = 1j * w
    num = 1.0
    for z in zeros:
        num *= 1 + s / z
    den = 1.0
    for p in poles:
        den *= 1 + s / p
    return a0 * num / den


def pm_over_cl(a0, w_pg_, w_zg_, w_p2_, roB, cls, extra_poles=()):
    """Phase margin and UGB (Hz) over load capacitances for the pole-zero model of eq. (17)."""
    out = []
    for CL in cls:
        poles = [w_pg_, w_p1(roB, CL), w_p2_, *extra_poles]
        f = lambda w: loop_gain(w, a0, poles, [w_zg_])
        wu = unity_crossing(f)
        out.append({"CL": CL, "ugb_Hz": wu / (2 * math.pi), "pm_deg": phase_margin(wu, poles, [w_zg_])})
    return out
