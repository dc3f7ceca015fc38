"""Guard rings: p+ substrate rings (ptap, pSD) and n-well rings (ntap inside NWell), closed or open
on one side, one contact wide, contacts at the kit's array pitch all along (LU.c/LU.d keep every
part of a tie within 6 um of a contact)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, draw, label_net, place
from whittle.layout.layers import CNT, CNT_PITCH, box, contact_row, new_layout, rule, snap, um2dbu
from whittle.layout.mos import CNT_ENC_ACT, NW_NTAP, PSD_TAP, TAP_H
from whittle.netlist.circuit import Circuit

SIDES = ("bottom", "right", "top", "left")
RING_GAP = 500   # ring Activ to the enclosed cell's bbox: covers pSD.j (0.30) + pSD.c1, M1.b, Act.b


def _bars(inner: db.Box, open_side: str | None):
    t = TAP_H
    o = inner
    bars = {"bottom": box(o.left - t, o.bottom - t, o.right + t, o.bottom),
            "top": box(o.left - t, o.top, o.right + t, o.top + t),
            "left": box(o.left - t, o.bottom - t, o.left, o.top + t),
            "right": box(o.right, o.bottom - t, o.right + t, o.top + t)}
    if open_side:
        bars.pop(open_side)
    return bars


def draw_ring(cell: db.Cell, pins: list, kind: str, inner: db.Box, net: str, open_side: str | None = None,
              labels: bool = True) -> db.Region:
    """Draw a ring whose inner edge is `inner` (dbu) into cell; returns the ring Activ region.
    kind 'ptap' (pSD over it) or 'ntap' (NWell under it, enclosing it by NW.e)."""
    if open_side not in (None,) + SIDES:
        raise ValueError(open_side)
    bars = _bars(inner, open_side)
    act = db.Region()
    for b in bars.values():
        act.insert(b)
    act.merge()
    for p in act.each():
        cell.shapes(cell.layout().layer(1, 0)).insert(p)
        cell.shapes(cell.layout().layer(8, 0)).insert(p)
    if kind == "ptap":
        for p in act.sized(PSD_TAP).each():
            cell.shapes(cell.layout().layer(14, 0)).insert(p)
    elif kind == "ntap":
        for p in act.sized(NW_NTAP).each():
            cell.shapes(cell.layout().layer(31, 0)).insert(p)
    else:
        raise ValueError(kind)
    # contacts: per bar, along its length; corner squares belong to the horizontal bars
    h = CNT // 2
    for side, b in bars.items():
        horiz = side in ("bottom", "top")
        if horiz:
            xs = contact_row(b.width(), CNT, CNT_PITCH, CNT_ENC_ACT)
            for x in xs:
                cx, cy = b.left + x, b.center().y
                draw(cell, "Cont", box(cx - h, cy - h, cx + h, cy + h))
        else:
            # corners belong to the horizontal bars; keep Cnt.b1 from their contacts
            y0 = b.bottom + TAP_H if "bottom" in bars else b.bottom
            y1 = b.top - TAP_H if "top" in bars else b.top
            e0 = rule("Cnt_b1") if "bottom" in bars else CNT_ENC_ACT
            e1 = rule("Cnt_b1") if "top" in bars else CNT_ENC_ACT
            span = y1 - y0 - e0 - e1
            if span < CNT:
                continue
            for y in contact_row(span, CNT, CNT_PITCH, 0):
                cy, cx = y0 + e0 + y, b.center().x
                draw(cell, "Cont", box(cx - h, cy - h, cx + h, cy + h))
    first = bars.get("bottom") or next(iter(bars.values()))
    if labels:
        label_net(cell, net, "Metal1", first)
    from whittle.layout.cell import Pin
    pins.append(Pin(net, "Metal1", first))
    return act


def guard_ring(kind: str, w: float, h: float, net: str | None = None, open_side: str | None = None,
               name: str | None = None, ly: db.Layout | None = None, labels: bool = True) -> Primitive:
    """A ring around an inner opening of w x h um (lower-left of the opening at 0,0).
    Pin: net (default 'VSS' for ptap, 'VDD' for ntap) on the bottom bar (or the first present)."""
    ly = ly or new_layout()
    net = net or ("VSS" if kind == "ptap" else "VDD")
    name = name or f"ring_{kind}_{w:g}x{h:g}{'_open_' + open_side if open_side else ''}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    draw_ring(cell, pins, kind, box(0, 0, um2dbu(w), um2dbu(h)), net, open_side, labels)
    return Primitive(cell, Circuit(name, [net]), pins, ly, substrate=net if kind == "ptap" else None)


def ringed(prim: Primitive, kind: str, net: str = "B", open_side: str | None = None,
           name: str | None = None) -> Primitive:
    """prim (built with tap=False) inside a guard ring that is its body tie: a new cell with prim's
    shapes, its pins relabelled, and the ring labelled `net` (prim's body pin name, default B)."""
    ly = prim.layout
    name = name or f"{prim.cell.name}_ring"
    cell = ly.create_cell(name)
    pinmap = place(cell, prim)
    pins = []
    for p in pinmap.values():
        label_net(cell, p.net, p.metal, p.box)
        pins.append(p)
    inner = prim.cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(snap(inner.left, up=False), snap(inner.bottom, up=False), snap(inner.right), snap(inner.top))
    act = draw_ring(cell, pins, kind, inner, net, open_side)
    if kind == "ntap":   # one well under the device and the ring
        draw(cell, "NWell", act.bbox().enlarged(NW_NTAP, NW_NTAP))
    c = Circuit(name, list(prim.circuit.pins))
    for d in prim.circuit.devices:
        c.add(d.name, d.kind, d.nodes, role=d.role, **dict(d.params))
    return Primitive(cell, c, pins, ly, substrate=net if kind == "ptap" else None)
