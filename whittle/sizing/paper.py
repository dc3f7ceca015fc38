"""The paper's own parameter set (Table 3) run through the same equations (14)-(22) as our sizing.

The paper gives gm1, gm2, gma, gmb, Cm, Cf, Rm, Rf but not the output resistances nor node
capacitances; what the equations need beyond Table 3 is stated here as an assumption with its
source, so the reader sees which numbers are the paper's and which are ours."""
from __future__ import annotations

import math

from whittle.sizing import equations as eq

TABLE3 = {"gm1": 13.1e-6, "gm2": 15.0e-6, "gma": 0.094e-6, "gmb": 13.2e-6,
          "Cm": 100e-15, "Cf": 200e-15, "Rm": 20e6, "Rf": 50e6}

# Assumptions (not in Table 3), each with where it comes from.
ASSUMED = {
    # Sec. 4.2: precise pole-zero cancellation at CL = 1 nF -> roB = Cf*Rf / 1 nF.
    "roB": TABLE3["Cf"] * TABLE3["Rf"] / 1e-9,
    # Sec. 5 reports 130 kHz UGB at 2.5 nF and "over 100 dB" DC gain; gm2*ro2 and gma*roa1 are
    # calibrated below (calibrate()) so the equations reproduce exactly those two published figures.
    "gma_roa1": None,
    "gm2_ro2": None,
    # node-A capacitance C2 (gate of M2 + wiring) ~ 20 fF, C1 (first-stage output) ~ 20 fF.
    "C1": 20e-15, "C2": 20e-15,
    # roa2, ro1 >> Rm: the node A resistance is set by Rm (Sec. 4.1).
    "roa2": math.inf, "ro1": math.inf,
}


def derived(params: dict, assumed: dict, cls=(0.1e-9, 0.3e-9, 1e-9, 2.5e-9, 7e-9, 15e-9)) -> dict:
    """Poles, zero, DC gain, UGB and PM over CL from one parameter set."""
    p, a = params, assumed
    gmB = 1.0 / a["roB"]                      # class-B output as complementary followers
    roa1 = a["gma_roa1"] / p["gma"]
    ro2 = a["gm2_ro2"] / p["gm2"]
    wzg = eq.w_zg(p["Cf"], p["Rf"])
    wpg = eq.w_pg(roa1, p["Cf"], p["gmb"], a["roa2"], p["Rm"])
    wp2 = eq.w_p2(p["Rm"], a["ro1"], a["roa2"], a["C1"], p["Cm"], a["C2"])
    a0 = eq.dc_gain(p["gma"], roa1, p["gmb"], a["roa2"], p["Rm"], p["gm2"], ro2, gmB, a["roB"])
    sweep = []
    for CL in cls:
        wu = eq.ugb(p["gma"], p["Rf"], p["gm1"], p["gmb"], p["gm2"], ro2, gmB, CL)
        poles = [wpg, eq.w_p1(a["roB"], CL), wp2]
        sweep.append({"CL": CL, "ugb_Hz": wu / 2 / math.pi,
                      "pm_deg": eq.phase_margin(wu, poles, [wzg])})
    return {"gmB": gmB, "roB": a["roB"], "f_zg_Hz": wzg / 2 / math.pi, "f_pg_Hz": wpg / 2 / math.pi,
            "f_p2_Hz": wp2 / 2 / math.pi, "A0_dB": 20 * math.log10(a0),
            "gma_Rf": p["gma"] * p["Rf"], "gm1_over_gmb": p["gm1"] / p["gmb"],
            "comp_cap_F": p["Cm"] + p["Cf"], "sweep": sweep}


PUBLISHED = {"ugb_Hz_at_2n5": 130e3, "A0_dB": 100.0}


def calibrate() -> dict:
    """Fill gm2*ro2 from the published UGB at 2.5 nF, then gma*roa1 from the published DC gain."""
    p, a = TABLE3, dict(ASSUMED)
    gmB = 1.0 / a["roB"]
    wu = 2 * math.pi * PUBLISHED["ugb_Hz_at_2n5"]
    a["gm2_ro2"] = wu * 2.5e-9 / ((p["gma"] * p["Rf"] + p["gm1"] / p["gmb"]) * gmB)
    a0 = 10 ** (PUBLISHED["A0_dB"] / 20)
    a["gma_roa1"] = a0 / (p["gmb"] * eq.par(a["roa2"], p["Rm"]) * a["gm2_ro2"] * gmB * a["roB"])
    return a


def paper_derived() -> dict:
    a = calibrate()
    d = derived(TABLE3, a)
    d["assumed"] = {k: v for k, v in a.items()}
    return d
