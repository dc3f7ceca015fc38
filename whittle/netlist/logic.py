"""Static CMOS gates (sg13_lv_nmos / sg13_lv_pmos) as sub-Circuits, for the blocks' own decoders.

Pins: inverter  A Y VDD VSS;  nand<n>  A0..A<n-1> Y VDD VSS.
The gates only drive switch gates inside one block (a few fF), so they are near minimum size:
nmos 0.5/0.13 um, pmos 1.0/0.13 um (pmos twice as wide: ~2x lower hole mobility, roughly
symmetric edges). A NAND's series nmos are widened by n to keep its pull-down like an inverter's."""
from __future__ import annotations

from whittle.netlist.circuit import Circuit

L_LOGIC = 0.13e-6
WN_LOGIC = 0.5e-6
WP_LOGIC = 1.0e-6


def inverter(name: str = "inv", wn: float = WN_LOGIC, wp: float = WP_LOGIC, l: float = L_LOGIC) -> Circuit:
    c = Circuit(name, ["A", "Y", "VDD", "VSS"])
    c.add("MN", "nmos", ("Y", "A", "VSS", "VSS"), role="logic pull-down", w=wn, l=l)
    c.add("MP", "pmos", ("Y", "A", "VDD", "VDD"), role="logic pull-up", w=wp, l=l)
    return c


def nand(n: int, name: str | None = None, wn: float = WN_LOGIC, wp: float = WP_LOGIC,
         l: float = L_LOGIC) -> Circuit:
    """n-input NAND: n parallel pmos to VDD, n series nmos to VSS (A0 nearest the output)."""
    if n < 2:
        raise ValueError("a NAND needs at least 2 inputs")
    ins = [f"A{i}" for i in range(n)]
    c = Circuit(name or f"nand{n}", ins + ["Y", "VDD", "VSS"])
    for i, a in enumerate(ins):
        c.add(f"MP{i}", "pmos", ("Y", a, "VDD", "VDD"), role="logic pull-up", w=wp, l=l)
    for i, a in enumerate(ins):
        top = "Y" if i == 0 else f"x{i}"
        bot = "VSS" if i == n - 1 else f"x{i + 1}"
        c.add(f"MN{i}", "nmos", (top, a, bot, "VSS"), role="logic pull-down", w=wn * n, l=l)
    return c
