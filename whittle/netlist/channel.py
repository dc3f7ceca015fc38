"""The output channel: the analog mux picks one of the transducer inputs, the amplifier as a
unity-gain buffer (OUT tied to INN) drives the pad through the ESD cell.

    IN0..IN<N-1>, SEL0..SEL<k-1> -> mux -> SRC -> amp INP; amp OUT = INN = CORE -> esd CORE; esd PAD = PAD

Only hierarchy here: every device lives in the three blocks' own Circuits."""
from __future__ import annotations

from whittle.netlist.circuit import Circuit
from whittle.netlist.xschem import check_cell_names


def place(top: Circuit, name: str, sub: Circuit, nets: dict, role: str):
    """Instance of `sub` with its pins connected by name (a missing or unknown pin is an error,
    so a changed block interface cannot be wired silently wrong)."""
    if set(nets) != set(sub.pins):
        raise ValueError(f"{top.name}/{name}: {sub.name} has pins {sub.pins}, wired {sorted(nets)}")
    return top.add(name, "sub", [nets[p] for p in sub.pins], role=role, sub=sub)


def channel_circuit(mux: Circuit, amp: Circuit, esd: Circuit, n_inputs: int, sel_bits: int) -> Circuit:
    ins = [f"IN{i}" for i in range(n_inputs)]
    sels = [f"SEL{i}" for i in range(sel_bits)]
    c = Circuit("channel", ins + sels + ["PAD", "VDD", "VSS"])
    rails = {"VDD": "VDD", "VSS": "VSS"}
    place(c, "MUX", mux, {**{p: p for p in ins + sels}, "OUT": "SRC", **rails}, role="input select")
    place(c, "AMP", amp, {"INP": "SRC", "INN": "CORE", "OUT": "CORE", **rails}, role="unity-gain buffer")
    place(c, "ESD", esd, {"PAD": "PAD", "CORE": "CORE", **rails}, role="pad protection")
    check_cell_names(c)   # the blocks' own sub-cells (inverters, ...) must not clash by name
    return c


def build_channel(variant) -> Circuit:
    from whittle.netlist.amp import build_amp
    from whittle.netlist.esd import build_esd
    from whittle.netlist.mux import build_mux
    return channel_circuit(build_mux(variant), build_amp(variant), build_esd(variant),
                           variant.mux_inputs, variant.sel_bits)
