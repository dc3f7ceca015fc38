"""Hand analysis of the gain-boosted two-stage amplifier with load-insensitive compensation, as code.

Topology (netlist: whittle.netlist.amp):
  bias      beta multiplier (weak inversion, PTAT: I = n*Vt*ln(K)/R, rppd R) + diode start-up path; the degenerated
            device MNB2 is cascoded (MNC2, gate ncg = a diode MNC1 stacked on MNB1) so its Vds follows MNB1's, not
            VDD: DIBL no longer adds a VDD- and corner-dependent part to the PTAT voltage
  booster   NMOS composite-cascode pair (gma) -> PMOS composite-cascode mirror -> G1
            PMOS common source (gmb) G1 -> A, NMOS sink at A; Miller Cf (G1-F) + floating NMOS Rf (F-A)
            whose gate comes from a replica diode stacked on A itself: Rf ~ Vt/I_rep * S_rep/S_f
            plus a long diode F -> A (off at rest) so F cannot sit far above A after a large excursion
            (Rf saturates at ~Vt/Rf that way; without the diode the amp fell into a power-up limit cycle)
  Rm        a PMOS-pair transconductor connected as a follower at A (its output drives its own input):
            Rm = 1/gmv (+ the transconductor's output resistance), a feedback loop rather than a resistor
  main      NMOS composite-cascode pair (gm1) -> PMOS mirror -> X; X AC-coupled to A through Cm; a long
            PMOS triode device Rx (X to the mirror diode) fixes the DC of X so offsets cannot rail it
  stage 2   NMOS common source M2 (gm2, gate A) -> B_lo; PMOS source -> B_hi; NMOS+PMOS diodes between
            B_hi and B_lo set the class-B quiescent current by translinear ratio
  output    complementary followers (NMOS from B_hi, PMOS from B_lo): roB ~ 1/gmB

Design choices are the named constants below; every width follows from them and the device tables
(whittle.devices.characterize). All mirrors of one type share one length, so the reverse short-channel
effect cannot skew the ratios."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from whittle.devices.characterize import density_at_vgs, lookup, stack_unit_length, vgs_at_density
from whittle.sizing import equations as eq

VT = 0.02585          # kT/q at 27 C
N_SLOPE = 1.3         # weak-inversion slope factor (gm/Id max ~ 1/(n Vt) ~ 30/V, device tables)

# ---- bias generator -----------------------------------------------------------------------------
I_REF = 150e-9        # beta-multiplier branch current
K_BETA = 4            # width ratio of the degenerated NMOS
L_NMIR = 2e-6         # every NMOS current sink / mirror
L_PMIR = 2e-6         # every PMOS current source / mirror
W_REF = 4e-6          # reference devices (both types): density I_REF/W_REF, weak inversion
N_BETA = 1.13         # slope factor of the beta multiplier's pair as the bias equation sees it (R from I_REF)
                      # (1.85 without BIAS_CASC: MNB2's DIBL at Vds ~ 0.8 V added ~40 % to the PTAT current; with the
                      # cascode the same R gives 105 instead of 145 nA at typ, and 1.13 sets the total current at
                      # ff_hv_hot to 7.46 uA, light class)
RPPD_SHEET = 260.0    # Ohm/sq (kit typ), used to draw R
RPPD_W = 0.5e-6
BIAS_CASC = 1         # 1: the degenerated MNB2 gets a cascode MNC2 whose gate (ncg) is a diode MNC1 stacked on
                      # MNB1, so MNB2's Vds follows MNB1's (= Vgs) instead of VDD (DIBL of MNB2 made I_ref depend on
                      # VDD and on the NMOS corner); the start-up path then feeds ncg
CMIM_MIN_SIDE = 1.64e-6  # smallest cmim side the layout can draw (TM1.a, Slt.c: whittle.layout.cap)
L_CASC = 0.5e-6       # MNC1 / MNC2: equal to each other (so MNB2's drain sits at nb), short: a cascode's length
                      # sets nothing here, and 0.5 um instead of 2 um keeps the heavy class's NMOS rows (and
                      # its layout, 3034 -> see docs/amp-budget.md) within the 3000 um2 row
W_START = 0.15e-6     # start-up diodes: minimum, short (high Vth) so they are off once biased
L_START = 0.13e-6
N_START = 4
W_CST = 5e-6          # power-on kick capacitor (cmim 5 x 5 um, ~40 fF)
W_SK, L_SK = 1e-6, 1e-6

# ---- per load class: output stage current and compensation caps -----------------------------------
CLASS = {
    # I_OUT: class-B quiescent current; OUT_RATIO: output / level-shift device ratio; CF/CM: compensation
    # caps; GAMMA: gma*Rf target; I1: main first-stage tail; I_B: gmb current; ZG_SCALE: booster zero
    # over the output pole at the class's geometric-mean load; GMB_BALANCE: W/L of the gmb device MB_T
    # over the load-matched value (it sets G1's rest level against the booster diode DA: an input common
    # mode leaks through the Vds difference of the booster pair's halves, the CMRR null); W_BL: booster
    # load width; L_GMB: gmb length. A class may also set module constants below (I_REF, I_REP, W_LSN,
    # W_LSP, W_BP_TOP, L_BP_TOP, L_RF, W_RF, L_M2, GMID_M2, N_RX, W_M1, L_VTAIL, L_RFD): they apply while
    # that class is sized.
    #
    # How the values were chosen (session 4): a (1+3) evolution search (docs/amp-search.md) over these
    # 25 knobs, each candidate simulated at all 11 corners of the spec table (Tian loop gain over the
    # class's CL range, 0.1 V step into 1 nF, supply ramp from 0 V, DC gain and CMRR) with a layout
    # overlay on the schematic (ground C of 8-15 fF on A, G1, F, X, DA, VGRF, BL, BH, DM and 0.15-0.5 fF
    # couplings between them), maximising the worst normalised margin (PM / 10 deg, UGB / 0.05 MHz,
    # settling / 5 us, CMRR / 3 dB, supply current / 0.5 uA, post-ramp ripple / 5 mV). Then rounded
    # and GMB_BALANCE re-centred on the CMRR null (heavy class 1.045 -> 1.10: CMRR min 79.6 -> 80.9 dB
    # over 11 corners, PM at typ 60.08 -> 60.04 deg). The light class's W_BP_TOP 8.45 -> 4 um (area;
    # ff_hv_hot PM +1.2 deg, CMRR min 83.2 -> 80.1 dB). The search found no point that passes every row
    # at every corner; the residual failures are listed in UNMET.yaml (per corner).
    # Session 13 (issue 13, docs/amp-budget.md), corner spread: with the cascoded bias (BIAS_CASC) the light class moved OUT_RATIO 0.86 -> 1.0 (same I_OUT,
    # less stage-2 current), W_LSP 14.2 -> 18 um (falling-edge slew of MOP at ss_lv_cold), ZG_SCALE 1.79 -> 1.4
    # (larger Rf: heavy-end PM at the hot corners; 1.6 with the replica leak MRLK), GAMMA 2.06 -> 2.05, a long Rf
    # replica (L_RF 0.885 -> 4 um, W_RF 1 um: Rf*I_rep/Vt spread over the corners x1.57 -> x1.31) and the replica
    # leak (W_RLK 1 um, L_RLK 0.2 um).
    "0.1-1nF": dict(I_OUT=1.84e-6, OUT_RATIO=1.0, CF=0.398e-12, CM=0.094e-12, GAMMA=2.05, I1=0.45e-6,
                    ZG_SCALE=1.6, W_RLK=1e-6, L_RLK=0.2e-6, I_B=271e-9, GMB_BALANCE=1.47, L_GMB=0.5e-6, W_BL=2e-6,
                    I_REF=172.5e-9, I_REP=5.45e-9, W_LSN=6.3e-6, W_LSP=18e-6, W_BP_TOP=4e-6, L_BP_TOP=9e-6,
                    L_RF=4e-6, W_RF=1e-6, L_M2=0.3e-6, GMID_M2=21.9, N_RX=8, L_VTAIL=11.6e-6, L_RFD=20e-6),
    # Session 13, corner spread: with BIAS_CASC the heavy class moved ZG_SCALE 11.4 -> 10, GMB_BALANCE 1.10 -> 1.08 (CMRR null between
    # ss_lv_cold and ff_hv_hot), W_LSN 10.6 -> 13 um and W_LSP 22.2 -> 32 um (falling-edge slew at ss_lv_cold),
    # and got the replica leak MRLK (1 x 0.2 um, off): Rf +28 % at ff_hv_hot, +9 % at tt hot, 0 cold
    # (10 nF PM at ff_hv_hot 46.1 -> 52.6 deg)
    # Session 13, under the parasitic budget (the annotated view): CM 0.10 -> 0.125 pF (less swing at X per unit of gm1 current: X's 0.3 fF
    # couplings into the G1/F island sustained a 3.1 us power-up limit cycle), CC 4 fF G1 -> A (damps the island:
    # the 2.3 MHz step-triggered oscillation at the cold corners), W_LSN/W_LSP 13/32 -> 11/27 um (node B's pole),
    # W_RLK 1 -> 1.3 um (Rf up at ff_hv_hot: 10 nF PM there), GMB_BALANCE 1.08 -> 1.086 (the CMRR null centred
    # between ss_lv_cold and ff_hv_hot: 80.12 dB at both).
    "1-10nF": dict(CC=4e-15, I_OUT=1.3e-6, OUT_RATIO=1.03, CF=0.365e-12, CM=0.125e-12, GAMMA=2.04, I1=0.88e-6,
                   ZG_SCALE=10.0, I_B=236e-9, GMB_BALANCE=1.086, L_GMB=0.5e-6, W_BL=1.61e-6, W_RLK=1.3e-6, L_RLK=0.2e-6,
                   I_REF=199e-9, I_REP=4.58e-9, W_LSN=11e-6, W_LSP=27e-6, W_BP_TOP=5.1e-6, L_BP_TOP=4.95e-6,
                   L_RF=0.31e-6, W_RF=0.3e-6, L_M2=0.395e-6, GMID_M2=23.9, N_RX=10, W_M1=1e-6, L_VTAIL=16e-6,
                   L_RFD=40e-6),
}
W_VRA = 0.17e-6        # replica of M2 (V_A copy for the Rm loop and the clamp): same L and current density
                        # as M2, so its current follows from the width ratio (its accuracy is not critical:
                        # an error only offsets the Rm loop's current, which the main loop's integrator absorbs)
I_REP = 7.5e-9         # Rf replica diode current
L_M2 = 0.5e-6          # short: gm2*ro2 ~ 20 keeps node B's pole high
GMID_M2 = 24.0
L_OUT_N = 1e-6         # low Vth (reverse short-channel) for headroom at 1.08 V
L_OUT_P = 0.5e-6
W_LSN = 3e-6           # level-shift diodes (output devices are OUT_RATIO times these)
W_LSP = 6e-6
# booster pair and loads large for offset (3 sigma <= 6 mV: ~16 um2 each)
W_BP_BOT, L_BP_BOT, W_BP_TOP, L_BP_TOP = 2e-6, 8e-6, 8e-6, 2e-6
L_BL_BOT, L_BL_TOP = 8e-6, 1e-6          # booster load lengths (W_BL per class)
GMB_LIMIT = 3          # current cap of the gmb stage / its rest current (slew of node A)
# main first stage
W_M1, L_M1_BOT, L_M1_TOP = 2e-6, 2e-6, 0.5e-6
W_M1L = 2e-6
W_RX, L_RX, N_RX = 0.15e-6, 10e-6, 8   # Rx ~ 15 MOhm: X's DC gain gm1*Rx ~ 50
L_SINK_TOP = 1e-6
S_SINK_TOP = 8
# Rm transconductor
W_VP, L_VP = 1e-6, 2e-6
W_VN, L_VN = 0.5e-6, 4e-6
L_VTAIL = 8e-6           # PMOS tail of the Rm loop: half the density of L_PMIR
# node-A clamp: NMOS diode A -> VRA, off at rest (Vgs = V_A - VRA ~ 0)
W_CLAMP, L_CLAMP = 1e-6, 0.5e-6
# Rf
L_RF = 2e-6
W_RF = 1e-6       # replica unit finger (MREP = m_rep of them, MRF ~ the same width): >= 1 um so the
                  # narrow-width Vth shift of this kit's PSP model neither skews the MRF/MREP ratio nor
                  # differs between schematic and drawn fingers (0.15 um fingers moved Rf off its value)
W_RLK, L_RLK, M_RLK = 0.0, 0.13e-6, 1   # Rf-replica leak: an off NMOS (gate = source = VSS) from VGRF; 0 = none.
# Its subthreshold leakage (heavy class, 1 x 0.2 um: 2.1 nA at ff_hv_hot, 0.5 nA at tt_hv_hot, ~0 cold, of I_rep
# 5-8 nA) lowers the replica's current where its Vgs (= its Vds) falls below 3 Vt (ff / hot: 56 mV) and it
# under-reads: Rf at ff_hv_hot +28 %, so the booster zero follows the output pole there too
RF_STACK = 0      # 1: Rf above the replica's Vt/I_rep as a series stack of replica units (see _size_amp)
W_RFD, L_RFD = 0.15e-6, 40e-6   # Rf bypass diode F -> A (see whittle.netlist.amp): drawn as 10 um
                  # long devices in series (one serpentine, common gate F). 40 um instead of 10: its
                  # leakage at 85 C shunts Rf (20 nS of Rf's 75 nS at ff_hv_hot with 10 um) and moved the
                  # booster zero off the output pole (heavy-load PM at ff_hv_hot 39.9 -> 43.6 deg)
L_RFD_UNIT = 5e-6


# estimate-only factors, measured at the operating point (op gm/gds of the composite devices)
COMPOSITE_N = 2.0      # NMOS composite pair: 1 + gm_top*ro_bottom
COMPOSITE_P = 5.0      # PMOS composite load
COMPOSITE_SINK = 8.0   # composite sink at node A
GAIN_LOW_VDS = 0.6


def _grid(x):
    return max(0.15e-6, round(x / 5e-9) * 5e-9)


W_MAX = 10e-6          # model validity: W <= 10 um per device; wider ones become m parallel devices


def dev(w, l, ng=1, m=1):
    k = math.ceil(w / W_MAX - 1e-9)
    return {"w": _grid(w / k), "l": round(l / 5e-9) * 5e-9, "ng": ng, "m": m * k}


W_SRC_MIN = 0.7e-6     # narrowest current-source finger: below it this kit's narrow-width Vth shift moves
                       # with corner and temperature, so a 0.2 um Rf-replica source stopped tracking the
                       # output current (I_rep / I_out 4.1e-3 .. 11.7e-3 over the 11 corners; 0.7 um wide
                       # and 8 um long: 5.7e-3 .. 7.2e-3; the booster tail / main tail 1.4 % .. 4.2 % ->
                       # 2.4 % .. 3.3 %). 1 um needed 12 um long devices, beyond the characterised
                       # lengths, and tracked worse at cold.


def src(kind, i, l, dens, w_min=None, l_min=None):
    """A mirror output carrying i from a reference of density dens (A per metre of width at length l,
    the reference's length): one device of width i/dens, or, where that would be narrower than w_min,
    a longer device (a multiple of l, at least l_min) at least w_min wide, its width from the device
    tables' current density at that length and the reference's Vgs (a long device carries more than
    l/L of the reference density here: reverse short-channel effect, 1.8x at 6 um for nmos)."""
    w_min = W_SRC_MIN if w_min is None else w_min
    w = i / dens
    if w >= w_min and (l_min is None or l_min <= l):
        return dev(w, l)
    vgs = vgs_at_density(kind, l, dens)
    k = max(1, math.ceil((l_min or l) / l - 1e-9))
    while True:
        L = l * k
        w = i / density_at_vgs(kind, L, vgs)
        if w >= w_min:
            return dev(w, L)
        k += 1


# Long, narrow PMOS sources drawn as series stacks (one serpentine each in the layout, a fraction of the
# single device's row width): the Rf replica's source MREPS (14-18 um) and the Rm loop's tail MVT
# (11.6-16 um). Without them the light class's PMOS rows made the amplifier 3183 um2 (limit 3000).
# Each unit's length is trimmed so the stack carries the single device's current at typ (stacked()).
# (Stacking the heavy class's booster tail MAT as well, 0.72 x 14 um, saved 234 um2 of layout but moved the
# booster tail's corner tracking: CMRR 72.4 dB at ss_lv_cold, PM typ 57.3 deg plain; not done.)
STACK = {"MREPS": 3, "MVT": 4}


def stacked(kind, d, ns, vgs):
    """The sizing entry d (one device of length d['l']) as ns equal devices in series whose total current
    at |Vgs| = vgs matches it (whittle.devices.characterize.stack_unit_length)."""
    if ns <= 1:
        return d
    return dict(d, l=stack_unit_length(kind, d["w"], d["l"], ns, vgs), ns=ns)


# ---- finger split: decided here once; the netlist (whittle.netlist.amp) writes it as w (total) / ng and
# the layout (whittle.blocks.amp) draws exactly those ng fingers, so schematic and extracted devices have
# the same finger width (this kit's PSP models shift Vth / current with the finger width).
MAX_FINGER = {"nmos": 4e-6, "pmos": 3e-6}   # widest drawn finger (row height of the amp layout)
GRID = 5e-9


def finger_split(kind: str, p: dict, scale: float = 1.0) -> dict:
    """MOS params {w (per unit), l, ng, m} of the sizing -> {w: total, l, ng, m: 1} as drawn: the total
    width w*m over the fewest equal fingers no wider than MAX_FINGER[kind] (at least ng*m fingers), the
    finger on the 5 nm grid (so the total moves by < ng * 2.5 nm). scale multiplies the finger width
    (fault options)."""
    wtot = p["w"] * p.get("m", 1)
    ng = max(p.get("ng", 1) * p.get("m", 1), math.ceil(wtot / MAX_FINGER[kind] - 1e-9))
    wf = max(0.15e-6, round(wtot / ng * scale / GRID) * GRID)
    return dict(p, w=round(wf * ng / GRID) * GRID, ng=ng, m=1)


@dataclass
class AmpDesign:
    variant: str
    load_class: str
    cl_min: float
    cl_max: float
    currents: dict
    gm: dict
    caps: dict
    res: dict
    est: dict
    devices: dict = field(default_factory=dict)

    def params(self) -> dict:
        p = dict(self.gm)
        p.update(self.caps)
        p.update(self.res)
        p.update(self.est)
        p["currents"] = dict(self.currents)
        p["comp_cap_F"] = self.caps["Cm"] + self.caps["Cf"] + self.caps.get("Cc", 0.0)
        p["device_area_um2"] = self.device_area_um2()
        return p

    def gate_area_um2(self) -> float:
        """Sum of MOS gate areas W*L*m."""
        return sum(d["w"] * d["l"] * d["m"] * d.get("ns", 1) * 1e12 for n, d in self.devices.items()
                   if not n.startswith(("C", "R")))

    def device_area_um2(self) -> dict:
        """Drawn device areas (gate W*L, cmim W*L, rppd W*L): a floor for the layout, not its area."""
        cap = sum(d["w"] * d["l"] * d["m"] * 1e12 for n, d in self.devices.items() if n.startswith("C"))
        res = sum(d["w"] * d["l"] * d["m"] * 1e12 for n, d in self.devices.items() if n.startswith("R"))
        gate = self.gate_area_um2()
        return {"gate": gate, "cmim": cap, "rppd": res, "total": gate + cap + res}

    def summary_lines(self) -> list:
        e = self.est
        out = [f"currents [nA]: " + ", ".join(f"{k}={v * 1e9:.4g}" for k, v in self.currents.items()),
               f"estimates: A0={e['A0_dB']:.1f} dB f_zg={e['f_zg_Hz'] / 1e3:.3g} kHz "
               f"f_p1(CLgeo)={e['f_p1_geo_Hz'] / 1e3:.3g} kHz f_p2={e['f_p2_Hz'] / 1e3:.3g} kHz "
               f"UGB(1nF)={e['ugb_1nF_Hz'] / 1e3:.3g} kHz",
               "PM model over CL: " + ", ".join(f"{s['CL'] * 1e9:.3g}nF:{s['pm_deg']:.0f}deg/"
                                                f"{s['ugb_Hz'] / 1e3:.0f}kHz" for s in e["pm_over_cl"])]
        return out


VCM_SHIFT = 0.03       # V: recommended input common mode is VDD/2 + VCM_SHIFT (output stack headroom:
                       # the PMOS level shift below the output is larger than the NMOS one above)


def input_cm(vdd: float) -> float:
    """Input / output common mode the benches use at supply vdd."""
    return round(vdd / 2 + VCM_SHIFT, 4)


def c_keys():
    return set().union(*(set(v) for v in CLASS.values()))


def size_amp(variant, **overrides) -> AmpDesign:
    """overrides: any key of CLASS[load_class] or any module constant (exploration and fault tests only;
    the shipped design uses none). A CLASS entry may also set a module constant for its class (e.g.
    the output level-shift width W_LSN): it applies while that class is sized."""
    g = globals()
    c = dict(CLASS[variant.load_class])
    c.update(overrides)
    unknown = {k for k in c if k not in g and k not in c_keys()}
    if unknown:
        raise KeyError(f"unknown sizing overrides {sorted(unknown)}")
    consts = {k: c.pop(k) for k in list(c) if k in g}
    saved = {k: g[k] for k in consts}
    g.update(consts)      # module constants of this class (and overrides): evaluate with them, then restore
    try:
        return _size_amp(variant, c)
    finally:
        g.update(saved)


def _size_amp(variant, c: dict) -> AmpDesign:
    I_B = c["I_B"]        # booster second stage (gmb) current
    i_out, Cf, Cm = c["I_OUT"], c["CF"], c["CM"]
    L_GMB, W_BL = c["L_GMB"], c["W_BL"]
    out_ratio = c["OUT_RATIO"]   # output followers / level-shift diodes (translinear)
    i2 = i_out / out_ratio
    i1 = c["I1"]
    n_dens = I_REF / W_REF            # A per metre of width at L_NMIR / L_PMIR
    p_dens = I_REF / W_REF

    # --- gm from the device tables at the chosen densities (weak/moderate inversion) ---
    gm_wi = lambda i: i / (N_SLOPE * VT)          # weak-inversion gm
    gmB = 2 * gm_wi(i_out) * 0.85                # both followers conduct i_out; 0.85: body effect
    roB = 1.0 / gmB
    CLgeo = math.sqrt(variant.cl_min * variant.cl_max)
    w_p1_geo = eq.w_p1(roB, CLgeo)
    # booster zero on the output pole at the class's geometric-mean load (paper sec. 4.2)
    Rf = 1.0 / (c["ZG_SCALE"] * w_p1_geo * Cf)
    # Rf: floating NMOS at Vds=0, gate from a replica diode at I_REP: g = I_REP*(S_f/S_rep)/Vt
    s_ratio = VT / (Rf * I_REP)                   # S_f / S_rep
    m_rep = max(1, math.ceil(1.0 / s_ratio))      # replica = m_rep unit devices; Rf device W scaled
    w_rf = _grid(W_RF * m_rep * s_ratio)
    Rf = VT / (I_REP * (w_rf / W_RF) / m_rep)     # the value the drawn widths give
    ns_rf = 1
    if RF_STACK and s_ratio < 0.75:
        # Rf as ns_rf unit devices (W_RF x L_RF) in series (at Vds = 0 a stack is one long device, with
        # the unit's own short-channel Vth), the replica ONE device of the same length: the replica runs
        # at m_rep x the density of the parallel form, so its Vgs (= its Vds) stays above ~3 Vt at ff hot
        ns_rf = max(1, round(1.0 / s_ratio))
        w_rep = _grid(W_RF / (ns_rf * s_ratio))
        Rf = VT / (I_REP * W_RF / (ns_rf * w_rep))
    # gma*Rf = GAMMA fixes the booster tail: weak inversion gma = I_tail/2/(n Vt)
    gma = c["GAMMA"] / Rf
    i_tail_a = 2 * gma * N_SLOPE * VT
    w_tail_a = i_tail_a / n_dens
    gmb = gm_wi(I_B)
    op2 = lookup("nmos", L_M2, GMID_M2)
    w_m2 = i2 / op2["id_w"]
    gm2 = GMID_M2 * i2
    # M2 sits at Vds ~ 0.2 V (node B_lo), where the NMOS gain is ~60 % of the table's (Vds = 0.6 V)
    ro2 = 1.0 / (gm2 / (op2["gain"] * GAIN_LOW_VDS) + i2 / 20.0)   # || PMOS source (V_A ~ 20 V)
    gm1 = gm_wi(i1 / 2) * 0.8                      # composite pair, moderate inversion
    # Rm loop: PMOS pair at I_V/2 each -> Rm = 1/gmv
    i_v = W_VP and (p_dens * 0.15e-6 * L_PMIR / L_VTAIL)
    gmv = gm_wi(i_v / 2)
    Rm = 1.0 / gmv
    # composite cascodes: ro(top) x (1 + gm_top*ro_bottom), the factors measured at the op point
    gm_a_dev = gm_wi(i_tail_a / 2)
    ro_an = lookup("nmos", L_BP_TOP, 28)["gain"] / gm_a_dev * COMPOSITE_N
    ro_ap = lookup("pmos", L_BL_TOP, 28)["gain"] / gm_a_dev * COMPOSITE_P
    roa1 = eq.par(ro_an, ro_ap)
    roa2 = eq.par(lookup("pmos", L_GMB, 25)["gain"] / gmb * 2,
                  lookup("nmos", L_SINK_TOP, 25)["gain"] / gmb * COMPOSITE_SINK)
    # node-A capacitance: M2 gate + Cm in series with X + sink/loop drains
    C_A = w_m2 * L_M2 * 1e6 * 0 + op2["cgg_w"] * w_m2 + 15e-15
    C_1 = 10e-15
    a0 = gma * roa1 * gmb * eq.par(roa2, Rm) * gm2 * ro2 * gmB * roB
    w_zg = eq.w_zg(Cf, Rf)
    w_pg = eq.w_pg(roa1, Cf, gmb, roa2, Rm)
    w_p2 = eq.w_p2(Rm, math.inf, roa2, C_1, Cm, C_A)
    # above the booster zero node A sees 1/gmb (Cf shorts G1-A), so its pole rises to gmb/C_A
    w_pA_hf = gmb / (C_A + Cm)
    op_on = lookup("nmos", L_OUT_N, 25)
    C_B = op_on["cgg_w"] * W_LSN * out_ratio * 0.5 + 30e-15
    w_pB = 1.0 / (ro2 * C_B)
    cls = [variant.cl_min / 2 * (4 * variant.cl_max / variant.cl_min) ** (k / 6) for k in range(7)]
    sweep = eq.pm_over_cl(a0, w_pg, w_zg, w_pA_hf, roB, cls, extra_poles=(w_pB,))
    ugb_1n = eq.ugb(gma, Rf, gm1, gmb, gm2, ro2, gmB, 1e-9) / (2 * math.pi)
    i_vra = i2 * W_VRA / w_m2
    # same composite W/L as the booster load, times the current ratio: G1 sits at the load's gate voltage
    w_gmb = c["GMB_BALANCE"] * (I_B / (i_tail_a / 2)) * L_GMB * W_BL / (L_BL_BOT + L_BL_TOP)
    r_bias = N_BETA * VT * math.log(K_BETA) / I_REF
    vgs_ref_p = vgs_at_density("pmos", L_PMIR, p_dens)     # the PMOS sources' gate (pb) at typ

    devices = {
        # bias
        "MPB1": dev(W_REF, L_PMIR), "MPB2": dev(W_REF, L_PMIR),
        "MNB1": dev(W_REF, L_NMIR), "MNB2": dev(W_REF, L_NMIR, m=K_BETA),
        **({"MNC1": dev(W_REF, L_CASC), "MNC2": dev(W_REF, L_CASC)} if BIAS_CASC else {}),
        "RB": {"w": RPPD_W, "l": _grid(r_bias / RPPD_SHEET * RPPD_W), "b": 0, "m": 1},
        **{f"MST{k}": dev(W_START, L_START) for k in range(1, N_START + 1)},
        "CST": {"w": W_CST, "l": W_CST, "m": 1}, "MSN": dev(W_START, L_START), "MSK": dev(W_SK, L_SK),
        # main first stage
        "M1A_B": dev(W_M1, L_M1_BOT), "M1A_T": dev(W_M1, L_M1_TOP),
        "M1B_B": dev(W_M1, L_M1_BOT), "M1B_T": dev(W_M1, L_M1_TOP),
        "M1L_D": dev(W_M1L, L_PMIR), "M1L_O": dev(W_M1L, L_PMIR),
        **{f"MRX{k}": dev(W_RX, L_RX) for k in range(1, N_RX + 1)},
        "M1T": dev(i1 / n_dens, L_NMIR),
        "CM": {"w": _grid(math.sqrt(Cm / 1.5e-3)), "l": _grid(math.sqrt(Cm / 1.5e-3)), "m": 1},
        # booster
        "MAP_B": dev(W_BP_BOT, L_BP_BOT), "MAP_T": dev(W_BP_TOP, L_BP_TOP),
        "MAN_B": dev(W_BP_BOT, L_BP_BOT), "MAN_T": dev(W_BP_TOP, L_BP_TOP),
        "MALD_B": dev(W_BL, L_BL_BOT), "MALD_T": dev(W_BL, L_BL_TOP),
        "MALO_B": dev(W_BL, L_BL_BOT), "MALO_T": dev(W_BL, L_BL_TOP),
        "MAT": src("nmos", i_tail_a, L_NMIR, n_dens),
        # gmb: composite PMOS scaled from the booster load by I_B / (i_tail_a/2)
        "MB_B": dev(GMB_LIMIT * I_B / p_dens, L_PMIR), "MB_T": dev(w_gmb, L_GMB),
        # composite sink: the top device (S_SINK_TOP x the bottom's W/L) multiplies the sink's ro
        "MBS_B": dev(I_B / n_dens, L_NMIR), "MBS_T": dev(I_B / n_dens * S_SINK_TOP * L_SINK_TOP / L_NMIR, L_SINK_TOP),
        "CF": {"w": _grid(math.sqrt(Cf / 1.5e-3)), "l": _grid(math.sqrt(Cf / 1.5e-3)), "m": 1},
        # optional small Miller cap G1 -> A (class knob CC, 0 = none): damps the Cf/Rf island's local loop
        # (drawn at least the cmim's minimum side, 1.64 um: TM1.a / Slt.c, whittle.layout.cap)
        **({"CC": {"w": max(CMIM_MIN_SIDE, _grid(math.sqrt(c["CC"] / 1.5e-3))),
                   "l": max(CMIM_MIN_SIDE, _grid(math.sqrt(c["CC"] / 1.5e-3))), "m": 1}}
           if c.get("CC", 0) > 0 else {}),
        **({"MRF": dev(w_rf, L_RF), "MREP": dev(W_RF, L_RF, m=m_rep)} if ns_rf == 1 else
           {"MRF": dict(dev(W_RF, L_RF), ns=ns_rf), "MREP": dev(w_rep, L_RF)}),
        "MRFD": dict(dev(W_RFD, L_RFD_UNIT), ns=max(1, round(L_RFD / L_RFD_UNIT))),
        "MREPS": stacked("pmos", src("pmos", I_REP, L_PMIR, p_dens), STACK["MREPS"], vgs_ref_p), "MVRAS": src("pmos", i_vra, L_PMIR, p_dens),
        "MVRA": dev(W_VRA, L_M2),
        **({"MRLK": dev(W_RLK, L_RLK, m=M_RLK)} if W_RLK > 0 else {}),
        "MCLA": dev(W_CLAMP, L_CLAMP),
        # Rm loop
        "MV1": dev(W_VP, L_VP), "MV2": dev(W_VP, L_VP), "MVLD": dev(W_VN, L_VN), "MVLO": dev(W_VN, L_VN),
        "MVT": stacked("pmos", dev(0.15e-6, L_VTAIL), STACK["MVT"], vgs_ref_p),
        # stage 2 and output
        "M2": dev(w_m2, L_M2), "M2S": dev(i2 / p_dens, L_PMIR),
        "MLN": dev(W_LSN, L_OUT_N), "MLP": dev(W_LSP, L_OUT_P),
        "MON": dev(W_LSN * out_ratio, L_OUT_N), "MOP": dev(W_LSP * out_ratio, L_OUT_P),
    }
    currents = {"ref_x2": 2 * I_REF, "stage1": i1, "booster_tail": i_tail_a, "gmb": I_B, "stage2": i2,
                "output": i_out, "replicas": i_vra + I_REP, "rm_loop": i_v}
    gm = {"gm1": gm1, "gm2": gm2, "gma": gma, "gmb": gmb, "gmB": gmB, "gmv": gmv}
    est = {"A0_dB": 20 * math.log10(a0), "f_zg_Hz": w_zg / (2 * math.pi), "f_pg_Hz": w_pg / (2 * math.pi),
           "f_p2_Hz": w_p2 / (2 * math.pi), "f_pA_hf_Hz": w_pA_hf / (2 * math.pi),
           "f_pB_Hz": w_pB / (2 * math.pi), "f_p1_geo_Hz": w_p1_geo / (2 * math.pi),
           "ugb_1nF_Hz": ugb_1n, "pm_over_cl": sweep, "I_total_est": sum(currents.values()),
           "ro2": ro2, "roa1": roa1, "roa2": roa2, "roB": roB, "C_A": C_A, "C_B": C_B}
    return AmpDesign(variant.name, variant.load_class, variant.cl_min, variant.cl_max, currents, gm,
                     {"Cm": Cm, "Cf": Cf, **({"Cc": c["CC"]} if c.get("CC", 0) > 0 else {})}, {"Rm": Rm, "Rf": Rf, "R_bias": r_bias}, est, devices)
