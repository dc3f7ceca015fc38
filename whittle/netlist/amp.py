"""The amplifier as one Circuit (pins INP INN OUT VDD VSS), sizes from whittle.sizing.amp.
Topology and node names are described in whittle/sizing/amp.py. Nothing ideal inside: the bias
current comes from the on-chip beta multiplier with its start-up diodes."""
from __future__ import annotations

from whittle.netlist.circuit import Circuit
from whittle.sizing.amp import finger_split, size_amp

PINS = ["INP", "INN", "OUT", "VDD", "VSS"]


def build_amp(variant, design=None, output_w_scale: float = 1.0, name: str = "amp") -> Circuit:
    """output_w_scale: fault option, scales the width of the class-B output followers (0.25 = W/4)."""
    d = design or size_amp(variant)
    s = d.devices
    c = Circuit(name, PINS)
    c.notes.append(f"gain-boosted two-stage amplifier, load class {variant.load_class}")

    def m(nm, kind, nodes, role, scale=1.0):
        # w is the total width over ng fingers, exactly as the layout draws it (finger_split);
        # a sizing entry with ns > 1 is ns equal devices in series (nm_1 .. nm_ns, inner nodes nm_s1 ..)
        p = dict(s[nm])
        ns = p.pop("ns", 1)
        if ns == 1:
            c.add(nm, kind, nodes, role=role, **finger_split(kind, p, scale))
            return
        d, g, src_, b = nodes
        for k in range(1, ns + 1):
            top = d if k == 1 else f"{nm.lower()}_s{k - 1}"
            bot = src_ if k == ns else f"{nm.lower()}_s{k}"
            c.add(f"{nm}_{k}", kind, (top, g, bot, b), role=role, **finger_split(kind, p, scale))

    VDD, VSS = "VDD", "VSS"
    # --- bias: beta multiplier (PTAT in weak inversion) + start-up diodes from pb to nb
    m("MPB1", "pmos", ("pb", "pb", VDD, VDD), "bias_pmirror")
    casc = "MNC1" in s
    top = "ncg" if casc else "nb"      # where MPB2 and the start-up path feed the NMOS side
    m("MPB2", "pmos", (top, "pb", VDD, VDD), "bias_pmirror")
    m("MNB1", "nmos", ("nb", "nb", VSS, VSS), "bias_nmirror")
    if casc:
        # MNC1: a diode on MNB1 (ncg = nb + Vgs); MNC2 (gate ncg) holds MNB2's drain at ~nb, whatever VDD
        m("MNC1", "nmos", ("ncg", "ncg", "nb", VSS), "bias_nmirror")
        m("MNC2", "nmos", ("pb", "ncg", "nc", VSS), "bias_cascode")
        m("MNB2", "nmos", ("nc", "nb", "rs", VSS), "bias_degenerated")
    else:
        m("MNB2", "nmos", ("pb", "nb", "rs", VSS), "bias_degenerated")
    c.add("RB", "rppd", ("rs", VSS, VSS), role="bias_resistor", **s["RB"])
    # start-up: (1) a power-on kick: Cst couples the rising VDD onto S, MSN then pulls pb down and nb
    # up; MSK (gate nb) discharges S once the loop runs, so it draws no static current;
    # (2) a DC fallback: N_START diodes from pb to nb conduct only while the loop is off (pb - nb ~ VDD)
    c.add("CST", "cmim", (VDD, "S"), role="bias_startup_cap", **s["CST"])
    m("MSN", "nmos", ("pb", "S", top, VSS), "bias_startup")
    m("MSK", "nmos", ("S", "nb", VSS, VSS), "bias_startup")
    prev = "pb"
    n_start = sum(1 for k in s if k.startswith("MST"))
    for k in range(1, n_start + 1):
        nxt = top if k == n_start else f"su{k}"
        m(f"MST{k}", "nmos", (prev, prev, nxt, VSS), "bias_startup")
        prev = nxt
    # --- main first stage: composite-cascode NMOS pair into a PMOS mirror, so X is a high-impedance
    # current output (a low-impedance X would drive Cm into node A's inductive Miller impedance
    # and resonate); a long PMOS triode chain Rx (X to the diode) fixes X's DC against offsets
    m("M1A_B", "nmos", ("n1p", "INP", "t1", VSS), "main_pair")
    m("M1A_T", "nmos", ("X", "INP", "n1p", VSS), "main_pair")
    m("M1B_B", "nmos", ("n1n", "INN", "t1", VSS), "main_pair")
    m("M1B_T", "nmos", ("DM", "INN", "n1n", VSS), "main_pair")
    m("M1L_D", "pmos", ("DM", "DM", VDD, VDD), "main_load")
    m("M1L_O", "pmos", ("X", "DM", VDD, VDD), "main_load")
    prev = "X"
    n_rx = sum(1 for k in s if k.startswith("MRX"))
    for k in range(1, n_rx + 1):
        nxt = "DM" if k == n_rx else f"rx{k}"
        m(f"MRX{k}", "pmos", (prev, VSS, nxt, VDD), "main_dc_resistor")
        prev = nxt
    m("M1T", "nmos", ("t1", "nb", VSS, VSS), "main_tail")
    c.add("CM", "cmim", ("X", "A"), role="comp_cm", **s["CM"])
    # --- gain booster: composite pair -> composite PMOS mirror -> G1; gmb PMOS G1 -> A
    m("MAP_B", "nmos", ("ap", "INP", "ta", VSS), "booster_pair")
    m("MAP_T", "nmos", ("DA", "INP", "ap", VSS), "booster_pair")
    m("MAN_B", "nmos", ("an", "INN", "ta", VSS), "booster_pair")
    m("MAN_T", "nmos", ("G1", "INN", "an", VSS), "booster_pair")
    m("MALD_B", "pmos", ("la1", "DA", VDD, VDD), "booster_load")
    m("MALD_T", "pmos", ("DA", "DA", "la1", VDD), "booster_load")
    m("MALO_B", "pmos", ("la2", "DA", VDD, VDD), "booster_load")
    m("MALO_T", "pmos", ("G1", "DA", "la2", VDD), "booster_load")
    m("MAT", "nmos", ("ta", "nb", VSS, VSS), "booster_tail")
    # gmb: G1 drives MB_T; MB_B (a PMOS source on pb) caps its current at GMB_LIMIT x rest during
    # slewing, so node A is not driven far from rest (it sits in triode at rest)
    m("MB_B", "pmos", ("b1", "pb", VDD, VDD), "booster_gmb_limit")
    m("MB_T", "pmos", ("A", "G1", "b1", VDD), "booster_gmb")
    m("MBS_B", "nmos", ("bs", "nb", VSS, VSS), "booster_sink")
    m("MBS_T", "nmos", ("A", "nb", "bs", VSS), "booster_sink")
    c.add("CF", "cmim", ("G1", "F"), role="comp_cf", **s["CF"])
    if "CC" in s:
        c.add("CC", "cmim", ("G1", "A"), role="comp_cc", **s["CC"])
    m("MRF", "nmos", ("A", "VGRF", "F", VSS), "booster_rf")
    # large-signal bypass of Rf: a diode F -> A, off at rest (V_F = V_A). MRF's gate is referenced to
    # A, so with F above A it saturates at ~Vt/Rf (nA): after power-up F sat hundreds of mV above A,
    # the Cf Miller loop was cut and A banged between the rails (a 25-115 mVpp limit cycle at 1 nF).
    # The diode keeps F within a diode drop of A, so Cf keeps holding A's local loop while slewing.
    # (F below A needs no diode: MRF's Vgs then grows with V_A - V_F.) Long and narrow: its leakage
    # at 85 C shunts Rf and costs heavy-load phase margin.
    m("MRFD", "nmos", ("F", "F", "A", VSS), "booster_rf_bypass")
    # replicas: VRA copies V_A (M2's gate voltage at its current density) for the Rm loop and the clamp
    m("MVRAS", "pmos", ("VRA", "pb", VDD, VDD), "replica_source")
    m("MVRA", "nmos", ("VRA", "VRA", VSS, VSS), "replica_m2")
    m("MREPS", "pmos", ("VGRF", "pb", VDD, VDD), "replica_source")
    # Rf's gate replica sits on A itself (its current source feeds I_rep into A): VGRF - V_A is the
    # replica's Vgs at every corner, whatever the M2/VRA mismatch
    m("MREP", "nmos", ("VGRF", "VGRF", "A", VSS), "replica_rf")
    if "MRLK" in s:
        # an off NMOS (Vgs = 0) draws its subthreshold leakage from the replica: nA only where Vth is low and
        # the die hot (ff / hot), exactly where the replica diode runs at Vgs = Vds < 3 Vt and under-reads Rf
        m("MRLK", "nmos", ("VGRF", VSS, VSS, VSS), "replica_rf_leak")
    # clamp: an NMOS diode from A to VRA (= V_A at rest) conducts only when A rises ~0.2 V above rest,
    # so a falling output step cannot drive A (and the Rf-Cf node) far: the Rf-limited recovery of the
    # Cf charge, not the loop, would then set the settling tail
    m("MCLA", "nmos", ("A", "A", "VRA", VSS), "clamp_a")
    # --- Rm: PMOS-pair transconductor in unity feedback at A (a loop, not a resistor)
    m("MVT", "pmos", ("tv", "pb", VDD, VDD), "rm_tail")
    m("MV1", "pmos", ("A", "A", "tv", VDD), "rm_pair")
    m("MV2", "pmos", ("DV", "VRA", "tv", VDD), "rm_pair")
    m("MVLD", "nmos", ("DV", "DV", VSS, VSS), "rm_mirror")
    m("MVLO", "nmos", ("A", "DV", VSS, VSS), "rm_mirror")
    # --- second stage and class-B output
    m("M2", "nmos", ("BL", "A", VSS, VSS), "stage2")
    m("M2S", "pmos", ("BH", "pb", VDD, VDD), "stage2_source")
    m("MLN", "nmos", ("BH", "BH", "MID", VSS), "output_levelshift")
    # the PMOS follower and its diode sit in their own n-wells tied to their sources: no body effect,
    # ~0.1 V less level shift, so the output swings lower
    m("MLP", "pmos", ("BL", "BL", "MID", "MID"), "output_levelshift")
    m("MON", "nmos", (VDD, "BH", "OUT", VSS), "output", output_w_scale)
    m("MOP", "pmos", (VSS, "BL", "OUT", "OUT"), "output", output_w_scale)
    return c
