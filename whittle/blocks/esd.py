"""Layout of the pad-side ESD cell (whittle.netlist.esd.build_esd), drawn from its Circuit.

n row (substrate, ptap tie row = VSS): the tied-off nmos clamp, the dantenna stripes inside a
closed p+ substrate ring (VSS), the dpantenna stripes inside a closed n+ ring in their own NWell
(VDD), the series rppd (its third terminal is the substrate under it = VSS).
p row (NWell, ntap tie row = VDD): the tied-off pmos clamp.
Routing: whittle.blocks.rows; PAD is brought up to a TopMetal2 pin (PAD_SIDE square, every metal
and via between) ready for a bond/probe pad; the other pins are labelled on their tracks / rows.
Each ring is tied to its rail through metal (Via1 on the ring, routed like a pin), which is what
whittle.signoff.guard_rule checks; the kit's LVS does not see rings (no device), hence the script.
Fault switches: no_guard_ring=True leaves both rings out (LVS still matches; the rule script fails);
open_guard_ring / untied_guard_ring for the rule script's other failure modes."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from whittle.blocks.rows import Item, RowBlock, flatten, write_top
from whittle.layout.cell import Pin, Primitive, add_boundary, label_net, place
from whittle.layout.cell import draw as draw_shape
from whittle.layout.diode import diode_stripes
from whittle.layout.guard import RING_GAP, draw_ring
from whittle.layout.layers import box, new_layout, snap
from whittle.layout.mos import NW_NTAP, TAP_H, mos
from whittle.layout.res import rppd
from whittle.layout.route import via_array, via_stack
from whittle.netlist.circuit import Circuit

PAD_SIDE = 6000    # TopMetal2 PAD pin side (dbu); TM2.a is 1.64 um


def _um(x: float) -> float:
    return round(x * 1e6, 4)


def ringed_stripes(ly, kind: str, w: float, l: float, n: int, ring: bool, open_side: str | None = None) -> tuple:
    """n diode stripes (whittle.layout.diode) inside a closed guard ring of the right type
    (dantenna: ptap ring in the substrate; dpantenna: ntap ring in the stripes' NWell).
    Returns (Primitive, ring Pin (right bar, Metal1) or None). (Turning the stripes to lie
    horizontally was tried: same area for the standard class, 4 % more for the light one.)"""
    prim = diode_stripes(kind, w, l, n, ly=ly, labels=False)
    if not ring:
        return prim, None
    cell = ly.create_cell(f"{prim.cell.name}_ring")
    pins = list(place(cell, prim).values())
    inner = prim.cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(snap(inner.left, up=False), snap(inner.bottom, up=False), snap(inner.right), snap(inner.top))
    rkind = "ptap" if kind == "dantenna" else "ntap"
    act = draw_ring(cell, [], rkind, inner, "RING", open_side=open_side, labels=False)
    if rkind == "ntap":   # one well under the stripes and the ring
        draw_shape(cell, "NWell", act.bbox().enlarged(NW_NTAP, NW_NTAP))
    # Via1 / stub at mid-height of the right bar: clear of the inner pin bars' stubs (top, bottom)
    yc = snap(inner.center().y, up=False)
    ring_pin = Pin("RING", "Metal1", box(inner.right, yc - 150, inner.right + TAP_H, yc + 150))
    return Primitive(cell, prim.circuit, pins, ly), ring_pin


def pad_pin(top: db.Cell, x: int, y: int, side: int = PAD_SIDE) -> db.Box:
    """PAD from its Metal4 track at (x, y) up to a TopMetal2 square (pin on 134/2 + 134/25)."""
    via_stack(top, x, y, "Metal4", "Metal5")
    b = box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)
    draw_shape(top, "Metal5", b)
    via_array(top, "TopVia1", b)
    draw_shape(top, "TopMetal1", b)
    via_array(top, "TopVia2", b)
    draw_shape(top, "TopMetal2", b)
    label_net(top, "PAD", "TopMetal2", b)
    return b


def draw(variant, circuit: Circuit, gds_path, no_guard_ring: bool = False, open_guard_ring: bool = False,
         untied_guard_ring: bool = False, **faults) -> Path:
    """Faults (tests of whittle.signoff.guard_rule): no_guard_ring leaves both rings out,
    open_guard_ring leaves their top bars out, untied_guard_ring draws them closed but unconnected."""
    if faults:
        raise TypeError(f"esd.draw: unknown fault switches {sorted(faults)}")
    ly = new_layout()
    top = ly.create_cell("esd")
    devs = flatten(circuit)
    by_kind = {}
    for path, kind, nodes, params in devs:
        by_kind.setdefault(kind, []).append((path, nodes, params))
    rb = RowBlock(top)
    items = {}
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        (path, (d, g, s, b), p), = by_kind[kind]
        if b != rail:
            raise ValueError(f"{path}: body {b}, the row ties it to {rail}")
        prim = mos(kind, _um(p["w"]), _um(p["l"]), int(p.get("ng", 1)), tap=False, ly=ly)
        items[kind] = Item(prim, {"D": d, "G": g, "S": s}, jumper=("S",) if s == rail else ())
    diode_cols = []
    for kind, ring_net in (("dantenna", "VSS"), ("dpantenna", "VDD")):
        stripes = by_kind[kind]
        a_nets = {n[0] for _, n, _ in stripes}
        c_nets = {n[1] for _, n, _ in stripes}
        sizes = {(p["w"], p["l"]) for _, _, p in stripes}
        if len(a_nets) != 1 or len(c_nets) != 1 or len(sizes) != 1:
            raise ValueError(f"{kind}: stripes must share nets and size to form one block")
        (w, l), = sizes
        prim, ring_pin = ringed_stripes(ly, kind, _um(w), _um(l), len(stripes), not no_guard_ring,
                                         "top" if open_guard_ring else None)
        nets = {"A": a_nets.pop(), "C": c_nets.pop()}
        extra = []
        if ring_pin is not None and not untied_guard_ring:
            nets["RING"] = ring_net
            extra = [ring_pin]
        diode_cols.append(Item(prim, nets, mos=False, extra_pins=extra))
    (path, (ra, rbn, rbulk), p), = by_kind["rppd"]
    if rbulk != "VSS":
        raise ValueError("rppd bulk: the substrate under it is VSS")
    res = rppd(_um(p["w"]), _um(p["l"]), tie=False, ly=ly, labels=False)
    res_item = Item(res, {"A": ra, "B": rbn}, mos=False)
    # the pmos clamp is about twice the nmos clamp's width: the stripes and the rppd sit under it
    rb.column([items["nmos"]] + diode_cols + [res_item], [items["pmos"]])
    rb.route(lane_first=("PAD",))
    # PAD: TopMetal2 square on the middle of its track
    a, b = _track_span(top, rb, "PAD")
    pad_pin(top, snap((a + b) / 2, up=False), rb.lane_y["PAD"])
    rb.label_pins([n for n in circuit.pins if n != "PAD"])
    add_boundary(top, 300)
    return write_top(top, gds_path)


def _track_span(top, rb, net):
    m, b = rb.pin_labels[net]
    return b.left, b.right
