"""The analog mux: N transmission gates onto OUT, selected by binary SEL pins decoded inside the
block by static CMOS (whittle.netlist.logic), so a user drives it from digital pins.

Pins: IN0..IN<N-1> SEL0..SEL<k-1> OUT VDD VSS.  Code c on SEL<k-1..0> connects IN<c> to OUT.
Decoder: each SEL bit gets two inverters (s_b = not SEL, s = not s_b: both polarities driven from
inside, the pin sees one gate). For k = 1 those literals drive the switch gates directly; for k >= 2
each input has a NAND_k of its literals (-> pmos gate, active low) and an inverter (-> nmos gate).
Bodies: nmos at VSS, pmos at VDD (see whittle.sizing.mux)."""
from __future__ import annotations

from whittle.netlist.circuit import Circuit
from whittle.netlist.logic import inverter, nand
from whittle.sizing.mux import size_mux


def mux_pins(n_inputs: int, sel_bits: int) -> list:
    return [f"IN{i}" for i in range(n_inputs)] + [f"SEL{j}" for j in range(sel_bits)] + ["OUT", "VDD", "VSS"]


def build_mux(variant, switch_w_scale: float = 1.0, sizing=None) -> Circuit:
    """switch_w_scale scales both switch widths (a planted fault uses 0.25)."""
    s = sizing or size_mux(variant)
    n, k = variant.mux_inputs, variant.sel_bits
    c = Circuit("mux", mux_pins(n, k))
    c.notes.append(f"{n}:1 analog mux, switches nmos {s.wn * switch_w_scale * 1e6:.3g}/{s.l_switch * 1e6:.3g} um, "
                   f"pmos {s.wp * switch_w_scale * 1e6:.3g}/{s.l_switch * 1e6:.3g} um")
    inv = inverter("mux_inv")
    for j in range(k):
        c.add(f"INVB{j}", "sub", (f"SEL{j}", f"sb{j}", "VDD", "VSS"), role="decoder: select complement", sub=inv)
        c.add(f"INVT{j}", "sub", (f"sb{j}", f"s{j}", "VDD", "VSS"), role="decoder: select buffer", sub=inv)
    gate = nand(k, "mux_nand" + str(k)) if k >= 2 else None
    for i in range(n):
        lits = [f"s{j}" if (i >> j) & 1 else f"sb{j}" for j in range(k)]
        if k == 1:
            en, enb = lits[0], ("sb0" if lits[0] == "s0" else "s0")
        else:
            en, enb = f"en{i}", f"enb{i}"
            c.add(f"NAND{i}", "sub", tuple(lits) + (enb, "VDD", "VSS"), role=f"decoder: select IN{i}", sub=gate)
            c.add(f"INVE{i}", "sub", (enb, en, "VDD", "VSS"), role=f"decoder: nmos gate of IN{i}", sub=inv)
        wn, wp = s.wn * switch_w_scale, s.wp * switch_w_scale
        ng = s.fingers if switch_w_scale >= 1 else 1
        c.add(f"MN{i}", "nmos", (f"IN{i}", en, "OUT", "VSS"), role=f"switch IN{i} nmos", w=wn, l=s.l_switch, ng=ng)
        c.add(f"MP{i}", "pmos", (f"IN{i}", enb, "OUT", "VDD"), role=f"switch IN{i} pmos", w=wp, l=s.l_switch, ng=ng)
    return c
