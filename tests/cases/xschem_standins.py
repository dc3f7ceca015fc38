"""Stand-in circuits for the xschem view tests: small, but covering every device kind, the
rppd body terminal, both antenna diodes, multi-finger / multiplied devices and two levels of
hierarchy with the project's block pin names."""
from whittle.netlist.circuit import Circuit


def inverter(variant=None) -> Circuit:
    c = Circuit("inv_standin", ["IN", "OUT", "VDD", "VSS"])
    c.add("MP1", "pmos", ["OUT", "IN", "VDD", "VDD"], role="pull-up", w=2e-6, l=0.13e-6)
    c.add("MN1", "nmos", ["OUT", "IN", "VSS", "VSS"], role="pull-down", w=1e-6, l=0.13e-6)
    return c


def passives(variant=None) -> Circuit:
    """cmim, rppd (bulk on its own net, bends, m), both diodes, a multi-finger MOS."""
    c = Circuit("passives_standin", ["INP", "OUT", "VDD", "VSS"])
    c.add("C1", "cmim", ["OUT", "MID"], role="comp cap", w=10e-6, l=12.5e-6, m=2)
    c.add("R1", "rppd", ["INP", "MID", "VSS"], role="zero resistor", w=0.5e-6, l=4.25e-6, b=1)
    c.add("R2", "rppd", ["MID", "OUT", "VSS"], role="zero resistor", w=1e-6, l=2e-6, m=3)
    c.add("D1", "dantenna", ["VSS", "OUT"], role="clamp", w=0.78e-6, l=2.5e-6)
    c.add("D2", "dpantenna", ["OUT", "VDD"], role="clamp", w=0.78e-6, l=2.5e-6)
    c.add("M1", "nmos", ["OUT", "INP", "VSS", "VSS"], role="sink", w=12e-6, l=0.5e-6, ng=4, m=2)
    return c


def amp_standin(variant=None) -> Circuit:
    """Five-transistor OTA with the amp's fixed pins (bias from a diode-connected stack)."""
    c = Circuit("amp_standin", ["INP", "INN", "OUT", "VDD", "VSS"])
    c.add("M1", "nmos", ["X", "INN", "TAIL", "VSS"], role="input pair", w=4e-6, l=0.5e-6, ng=2)
    c.add("M2", "nmos", ["OUT", "INP", "TAIL", "VSS"], role="input pair", w=4e-6, l=0.5e-6, ng=2)
    c.add("M3", "pmos", ["X", "X", "VDD", "VDD"], role="mirror load", w=2e-6, l=1e-6)
    c.add("M4", "pmos", ["OUT", "X", "VDD", "VDD"], role="mirror load", w=2e-6, l=1e-6)
    c.add("M5", "nmos", ["TAIL", "NB", "VSS", "VSS"], role="tail", w=2e-6, l=1e-6)
    c.add("M6", "nmos", ["NB", "NB", "VSS", "VSS"], role="bias", w=1e-6, l=1e-6)
    c.add("R1", "rppd", ["VDD", "NB", "VSS"], role="bias", w=0.5e-6, l=20e-6, b=2)
    return c


def mux2_standin(variant=None) -> Circuit:
    c = Circuit("mux_standin", ["IN0", "IN1", "SEL0", "OUT", "VDD", "VSS"])
    c.add("MI", "pmos", ["SELB", "SEL0", "VDD", "VDD"], role="select inverter", w=1e-6, l=0.13e-6)
    c.add("MIN", "nmos", ["SELB", "SEL0", "VSS", "VSS"], role="select inverter", w=0.5e-6, l=0.13e-6)
    for i, (on_n, on_p) in enumerate((("SELB", "SEL0"), ("SEL0", "SELB"))):
        c.add(f"MN{i}", "nmos", [f"IN{i}", on_n, "OUT", "VSS"], role="switch", w=2e-6, l=0.13e-6)
        c.add(f"MP{i}", "pmos", [f"IN{i}", on_p, "OUT", "VDD"], role="switch", w=4e-6, l=0.13e-6)
    return c


def esd_standin(variant=None) -> Circuit:
    c = Circuit("esd_standin", ["PAD", "CORE", "VDD", "VSS"])
    c.add("D1", "dantenna", ["VSS", "PAD"], role="primary", w=0.78e-6, l=10e-6)
    c.add("D2", "dpantenna", ["PAD", "VDD"], role="primary", w=0.78e-6, l=10e-6)
    c.add("R1", "rppd", ["PAD", "CORE", "VSS"], role="series", w=1e-6, l=4e-6)
    return c


def channel_standin(variant=None) -> Circuit:
    """Two levels: channel -> (buffer -> amp), mux, esd."""
    amp, mux, esd = amp_standin(), mux2_standin(), esd_standin()
    buf = Circuit("buffer_standin", ["IN", "OUT", "VDD", "VSS"])
    buf.add("A1", "sub", ["IN", "OUT", "OUT", "VDD", "VSS"], sub=amp, role="amp")
    c = Circuit("channel_standin", ["IN0", "IN1", "SEL0", "PAD", "VDD", "VSS"])
    c.add("MUX", "sub", ["IN0", "IN1", "SEL0", "SRC", "VDD", "VSS"], sub=mux)
    c.add("BUF", "sub", ["SRC", "CORE", "VDD", "VSS"], sub=buf)
    c.add("ESD", "sub", ["PAD", "CORE", "VDD", "VSS"], sub=esd)
    return c


ALL = {"inverter": inverter, "passives": passives, "channel": channel_standin}
