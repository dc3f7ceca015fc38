"""The pad-side ESD cell. Pins PAD CORE VDD VSS.

At PAD (where the current enters): diode stripes dpantenna (anode PAD, cathode n-well VDD) and
dantenna (anode p-substrate VSS, cathode PAD), each stripe its own device so the layout draws
stripes with guard rings; tied-off clamps, nmos (drain PAD, gate/source/body VSS) and pmos
(drain PAD, gate/source/body VDD), in FINGER_W fingers. PAD -> CORE: one rppd (see whittle.sizing.esd)."""
from __future__ import annotations

from whittle.netlist.circuit import Circuit
from whittle.sizing.esd import size_esd


def build_esd(variant, sizing=None) -> Circuit:
    s = sizing or size_esd(variant)
    c = Circuit("esd", ["PAD", "CORE", "VDD", "VSS"])
    c.notes.append(f"ESD class {s.esd_class}: {s.current * 1e3:g} mA, {s.max_cap * 1e12:g} pF budget")
    for k in range(s.n_stripes):
        c.add(f"DP{k}", "dpantenna", ("PAD", "VDD"), role="diode stripe PAD->VDD", w=s.stripe_w, l=s.stripe_l)
    for k in range(s.n_stripes):
        c.add(f"DN{k}", "dantenna", ("VSS", "PAD"), role="diode stripe VSS->PAD", w=s.stripe_w, l=s.stripe_l)
    c.add("MCN", "nmos", ("PAD", "VSS", "VSS", "VSS"), role="clamp to VSS (tied off)",
          w=s.wn_clamp, l=s.l_clamp, ng=s.ng_n)
    c.add("MCP", "pmos", ("PAD", "VDD", "VDD", "VDD"), role="clamp to VDD (tied off)",
          w=s.wp_clamp, l=s.l_clamp, ng=s.ng_p)
    c.add("RS", "rppd", ("PAD", "CORE", "VSS"), role="series PAD->CORE", w=s.rppd_w, l=s.rppd_l, b=0)
    return c
