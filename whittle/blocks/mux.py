"""Layout of the analog mux (whittle.netlist.mux.build_mux), drawn from its Circuit.

Columns, left to right: the select inverters (INVB<j>, INVT<j>), then per input i its NAND_k
(one column per nmos/pmos pair), its gate inverter INVE<i> and its transmission gate MN<i>/MP<i>,
so every per-input net stays local and only SEL literals and OUT run the whole channel
(placement and routing: whittle.blocks.rows). nmos bodies on the ptap row (VSS), pmos in one NWell
on the ntap row (VDD), as the Circuit says.
Fault switch (tests): drop_device=<flat device path, e.g. "MN0" or "NAND1/MP0"> leaves that
device out of the layout (LVS must see it)."""
from __future__ import annotations

from pathlib import Path

from whittle.blocks.rows import Item, RowBlock, flatten, write_top
from whittle.layout.cell import add_boundary
from whittle.layout.layers import new_layout
from whittle.layout.mos import mos


def _um(x: float) -> float:
    return round(x * 1e6, 4)


def mos_item(ly, kind, nodes, params, rail) -> Item:
    d, g, s, b = nodes
    if b != rail:
        raise ValueError(f"{kind} body {b}: the row ties bodies to {rail}")
    ng = int(params.get("ng", 1))
    prim = mos(kind, _um(params["w"]), _um(params["l"]), ng, tap=False, ly=ly)
    return Item(prim, {"D": d, "G": g, "S": s}, jumper=("S",) if s == rail else ())


def group_columns(devs):
    """Pair nmos/pmos of one instance (top-level name before '/', or the switch index) into
    columns, keeping the Circuit's order."""
    groups, order = {}, []
    for path, kind, nodes, params in devs:
        if "/" in path:
            key = path.split("/")[0]
        else:   # switch MN<i> / MP<i>
            key = "SW" + path[2:]
        if key not in groups:
            groups[key] = {"nmos": [], "pmos": []}
            order.append(key)
        groups[key][kind].append((path, nodes, params))
    return order, groups


def draw(variant, circuit, gds_path, drop_device: str | None = None, **faults) -> Path:
    if faults:
        raise TypeError(f"mux.draw: unknown fault switches {sorted(faults)}")
    ly = new_layout()
    top = ly.create_cell("mux")
    devs = [d for d in flatten(circuit) if d[0] != drop_device]
    order, groups = group_columns(devs)
    # decoder inverters first, then per input: NAND, INVE, switch
    n_in = variant.mux_inputs
    first = [k for k in order if k.startswith(("INVB", "INVT"))]
    rest = []
    for i in range(n_in):
        rest += [k for k in (f"NAND{i}", f"INVE{i}", f"SW{i}") if k in groups]
    keys = first + rest + [k for k in order if k not in first + rest]
    rb = RowBlock(top)
    for key in keys:
        g = groups[key]
        ns = [mos_item(ly, "nmos", n, p, "VSS") for _, n, p in g["nmos"]]
        ps = [mos_item(ly, "pmos", n, p, "VDD") for _, n, p in g["pmos"]]
        for j in range(max(len(ns), len(ps))):
            rb.column(ns[j] if j < len(ns) else None, ps[j] if j < len(ps) else None)
    pins = list(circuit.pins)
    sig = [p for p in pins if p not in ("VDD", "VSS")]
    lane_first = [p for p in sig if p.startswith("SEL") or p == "OUT"]
    rb.route(lane_first=lane_first)
    rb.label_pins([p for p in pins if p in rb.pin_labels])
    add_boundary(top, 300)
    return write_top(top, gds_path)
