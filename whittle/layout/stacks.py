"""Compact MOS forms for long, narrow and stacked devices, drawn in klayout.db with pins as mos.mos
(D: Metal2 strap, G: Metal1 bar or head, S: Metal1 bus below, B: tie row below the bus):
  narrow_mos        a MOS narrower than one contact (dogbone pads, as the kit PCell draws it)
  chain_prim        n equal MOS in series with one gate: a serpentine of Activ strips under one poly
  diode_chain_prim  n equal diode-connected MOS in series: one dogbone, each gate tied to its drain pad
Every dimension is a kit rule or the kit PCell's own (named where used)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin
from whittle.layout.cell import draw as paint
from whittle.layout.layers import box, rule, snap, um2dbu, via_rules
from whittle.layout.mos import (CNT_ENC_ACT, CNT_POLY_ACT, GATE_ENDCAP, M1_SPACE, NW_NTAP, NW_PACT, PSD_ACT,
                                PSD_GATE, TAP_H, _cuts, tie_row)
from whittle.netlist.circuit import Circuit

TIE_SPACE = 300      # source bus to body tie: the wide-line spacing M1.e/M1.f of long buses


PAD_W = 300          # dogbone contact pad (one contact and its Activ enclosure)
PAD_GATE = 70        # pad to gate (the kit PCell's)


def _dogbone(cell, wf: int, lg: int, n: int, gap_left: int, gap_right: int):
    """A narrow Activ strip (width wf, y 0..wf) with n gates of length lg between n + 1 contacted pads
    (PAD_W square, Metal1 on each), gap_left / gap_right from each gate to the pad on its left / right.
    Returns (pad x list, gate x list, pad y0, pad y1, strip length)."""
    y0 = snap(wf / 2 - PAD_W / 2, up=False)     # pad box y0 (<= 0), strip at 0..wf
    y1 = y0 + PAD_W
    xs, gates = [0], []
    for _ in range(n):
        g = xs[-1] + PAD_W + gap_left
        gates.append(g)
        xs.append(g + lg + gap_right)
    ax = xs[-1] + PAD_W
    paint(cell, "Activ", box(0, 0, ax, wf))
    for x in xs:
        paint(cell, "Activ", box(x, y0, x + PAD_W, y1))
        _cuts(cell, x, y0, x + PAD_W, y1, CNT_ENC_ACT)
        paint(cell, "Metal1", box(x, y0, x + PAD_W, y1))
    return xs, gates, y0, y1, ax


def narrow_mos(kind: str, w: float, l: float, ng: int = 1, name: str = None, ly=None, sep_bus: int = 0,
               sep_gate: int = 0) -> Primitive:
    """A MOS narrower than one contact (w/ng < 0.30 um): a dogbone Activ (0.30 square contact pads
    0.07 from the gate, as the kit's own PCell draws it). Same pins as mos.mos: D (Metal2 strap),
    G (Metal1 bar above), S (Metal1 bus below), B (tie row)."""
    wf = round(w * 1000 / ng)
    lg = um2dbu(l)
    cell = ly.create_cell(name)
    pins = []
    padw = PAD_W
    xs, gates, y0, y1, ax = _dogbone(cell, wf, lg, ng, PAD_GATE, PAD_GATE)
    # gates and the contacted poly bar above
    g_bot = y1 + M1_SPACE + sep_gate
    gx0, gx1 = gates[0], gates[-1] + lg
    if gx1 - gx0 < 310:
        c = (gx0 + gx1) // 2
        gx0, gx1 = snap(c - 155, up=False), snap(c + 155)
    for g in gates:
        paint(cell, "GatPoly", box(g, -GATE_ENDCAP, g + lg, g_bot))
    paint(cell, "GatPoly", box(gx0, g_bot, gx1, g_bot + 300))
    _cuts(cell, gx0, g_bot, gx1, g_bot + 300, 70)
    add_pin(cell, pins, "G", "Metal1", box(gx0, g_bot, gx1, g_bot + 300), False)
    # drains: Via1 on odd pads, Metal2 strap
    vy = (y0 + y1) // 2
    dx = [x + padw // 2 for x in xs[1::2]]
    for x in dx:
        paint(cell, "Via1", box(x - 95, vy - 95, x + 95, vy + 95))
    sx0, sx1 = dx[0] - 145, dx[-1] + 145
    if sx1 - sx0 < 500:
        c = (sx0 + sx1) // 2
        sx0, sx1 = c - 250, c + 250
    add_pin(cell, pins, "D", "Metal2", box(sx0, vy - 145, sx1, vy + 145), False)
    # sources: even pads down to a bus
    bus_top = min(y0, -GATE_ENDCAP) - M1_SPACE - sep_bus
    for x in xs[0::2]:
        paint(cell, "Metal1", box(x, bus_top, x + padw, y1))
    add_pin(cell, pins, "S", "Metal1", box(0, bus_top - 300, ax, bus_top), False)
    tap_y = bus_top - 300 - M1_SPACE - TAP_H
    if kind == "pmos":
        dev_psd = box(0, y0, ax, y1).enlarged(PSD_ACT, PSD_ACT) + box(0, 0, ax, wf).enlarged(PSD_ACT, PSD_GATE)
        tap_y = min(tap_y, dev_psd.bottom - rule("pSD_d") - TAP_H)
        paint(cell, "pSD", dev_psd)
    if kind == "pmos":
        paint(cell, "NWell", box(0, y0, ax, y1).enlarged(NW_PACT, NW_PACT))
    c = Circuit(name, ["D", "G", "S", "B"])
    c.add("M1", kind, ("D", "G", "S", "B"), w=w * 1e-6, l=l * 1e-6, ng=ng)
    pr = Primitive(cell, c, pins, ly, substrate="B" if kind == "nmos" else None)
    add_tie(pr, kind)
    return pr


def chain_prim(kind: str, w: float, l: float, n: int, name: str, ly) -> Primitive:
    """n equal MOS in series (each drain on the previous source, one gate net, one body) drawn as a
    serpentine: n horizontal Activ strips of width w under ONE gate poly of length l, joined at
    alternate ends by Activ bends (the inner nodes are plain diffusion, no contacts). The strips
    stack at the Activ pitch, so a chain of long, narrow devices takes a few um of height instead
    of n cells side by side. Pins as mos.mos: D (first drain, Metal2 strap on the top strip),
    G (Metal1 bar above), S (last source, Metal1 bus below), B (tie row)."""
    wd, lg = um2dbu(w), um2dbu(l)
    ext = rule("Act_c") + wd                   # strip end past the gate: Act.c, then the bend
    pitch = wd + rule("Act_b")
    cell = ly.create_cell(name)
    pins = []
    xa0, xa1 = -ext, lg + ext
    top_strip = (n - 1) * pitch
    for i in range(n):
        paint(cell, "Activ", box(xa0, i * pitch, xa1, i * pitch + wd))
        if i < n - 1:                           # bend to the next strip: right after even strips
            bx = xa1 - wd if i % 2 == 0 else xa0
            paint(cell, "Activ", box(bx, i * pitch, bx + wd, (i + 1) * pitch + wd))
    # contacted ends: strip 0 (source end, pad flush with the strip top) and strip n-1 (drain end)
    padw = 300
    x_end_top = xa0 if (n - 1) % 2 == 1 or n == 1 else xa1
    if n == 1:
        x_end_top = xa1
    s_pad = box(xa0 - padw // 2, wd - padw, xa0 + padw // 2, wd)
    d_pad = box(x_end_top - padw // 2, top_strip, x_end_top + padw // 2, top_strip + padw)
    for pb in (s_pad, d_pad):
        paint(cell, "Activ", pb)
        _cuts(cell, pb.left, pb.bottom, pb.right, pb.top, CNT_ENC_ACT)
        paint(cell, "Metal1", pb)
    # gate: one poly over every strip, contacted bar above
    # the bar clears the drain pad's Metal1 (M1.b) and, for strips wider than the pad, keeps its
    # contacts Cnt.e from the top strip's Activ
    g_bot = snap(max(top_strip + padw + M1_SPACE, top_strip + wd + CNT_POLY_ACT - 70))
    paint(cell, "GatPoly", box(0, -GATE_ENDCAP, lg, g_bot))
    paint(cell, "GatPoly", box(0, g_bot, lg, g_bot + 300))
    _cuts(cell, 0, g_bot, lg, g_bot + 300, 70)
    add_pin(cell, pins, "G", "Metal1", box(0, g_bot, lg, g_bot + 300), False)
    # drain: Via1 on its pad, Metal2 strap
    v = via_rules("Via1")
    dc = d_pad.center()
    h = v["size"] // 2
    paint(cell, "Via1", box(dc.x - h, dc.y - h, dc.x + h, dc.y + h))
    add_pin(cell, pins, "D", "Metal2", box(dc.x - 250, dc.y - 145, dc.x + 250, dc.y + 145), False)
    # source: pad down to a bus below everything
    bus_top = min(s_pad.bottom, -GATE_ENDCAP) - M1_SPACE
    paint(cell, "Metal1", box(s_pad.left, bus_top, s_pad.right, s_pad.top))
    add_pin(cell, pins, "S", "Metal1", box(s_pad.left, bus_top - 300, xa1, bus_top), False)
    act = box(s_pad.left, min(0, s_pad.bottom), max(xa1, d_pad.right), max(top_strip + wd, d_pad.top))
    if kind == "pmos":
        paint(cell, "pSD", act.enlarged(PSD_ACT, PSD_GATE))
        paint(cell, "NWell", act.enlarged(NW_PACT, NW_PACT))
    c = Circuit(name, ["D", "G", "S", "B"])
    for i in range(n):
        nd = "D" if i == 0 else f"N{i}"
        ns = "S" if i == n - 1 else f"N{i + 1}"
        c.add(f"M{i + 1}", kind, (nd, "G", ns, "B"), w=w * 1e-6, l=l * 1e-6, ng=1)
    pr = Primitive(cell, c, pins, ly, substrate="B" if kind == "nmos" else None)
    add_tie(pr, kind)
    return pr


def diode_chain_prim(kind: str, w: float, l: float, n: int, name: str, ly) -> Primitive:
    """n equal diode-connected MOS in series (device k: drain = gate = node k-1, source = node k) on ONE
    narrow dogbone Activ: pads (0.30 um, contacted) between the gates carry the inner nodes, each gate's
    poly head sits over the pad on its drain side and one Metal1 column ties pad and head. A chain of
    start-up diodes then takes about 0.7 um of row per device instead of one cell and slot each.
    The pad-to-gate space is the kit PCell's 0.07 um on the drain side and 0.18 um (Gat.b between the
    heads, M1.b between the columns) on the source side. Pins as mos.mos but for the gate, which is tied
    inside: D (first drain, Metal2 strap), S (last source, Metal1 bus below), B (tie row)."""
    wf, lg = um2dbu(w), um2dbu(l)
    if wf >= 300:
        raise ValueError(f"{name}: diode chains are drawn for fingers narrower than a contact pad")
    cell = ly.create_cell(name)
    pins = []
    padw = PAD_W
    xs, gates, y0, y1, ax = _dogbone(cell, wf, lg, n, PAD_GATE, 180)
    # heads: contacts Cnt.e from the pads' Activ, Metal1 M1.b above the pads is not needed (same net)
    g_bot = snap(y1 + CNT_POLY_ACT - 70)
    for i, g in enumerate(gates):
        paint(cell, "GatPoly", box(g, -GATE_ENDCAP, g + lg, g_bot))
        hb = box(xs[i], g_bot, g + lg, g_bot + 300)
        paint(cell, "GatPoly", hb)
        _cuts(cell, hb.left, hb.bottom, hb.right, hb.top, 70)
        paint(cell, "Metal1", hb)
        paint(cell, "Metal1", box(xs[i], y0, xs[i] + padw, hb.top))      # drain pad to its own gate
    vy, dx = (y0 + y1) // 2, padw // 2
    paint(cell, "Via1", box(dx - 95, vy - 95, dx + 95, vy + 95))
    add_pin(cell, pins, "D", "Metal2", box(dx - 250, vy - 145, dx + 250, vy + 145), False)
    bus_top = min(y0, -GATE_ENDCAP) - M1_SPACE
    paint(cell, "Metal1", box(xs[-1], bus_top, xs[-1] + padw, y1))
    add_pin(cell, pins, "S", "Metal1", box(0, bus_top - 300, ax, bus_top), False)
    if kind == "pmos":
        paint(cell, "pSD", box(0, y0, ax, y1).enlarged(PSD_ACT, PSD_ACT) + box(0, 0, ax, wf).enlarged(PSD_ACT, PSD_GATE))
        paint(cell, "NWell", box(0, y0, ax, y1).enlarged(NW_PACT, NW_PACT))
    c = Circuit(name, ["D", "S", "B"])
    for i in range(n):
        nd = "D" if i == 0 else f"N{i}"
        ns = "S" if i == n - 1 else f"N{i + 1}"
        c.add(f"M{i + 1}", kind, (nd, nd, ns, "B"), w=w * 1e-6, l=l * 1e-6, ng=1)
    pr = Primitive(cell, c, pins, ly, substrate="B" if kind == "nmos" else None)
    add_tie(pr, kind)
    return pr


def add_tie(pr, kind):
    """Body tie TIE_SPACE below the source bus (the wide-line spacing M1.e/M1.f of long buses)."""
    sb = pr.pin("S").box
    bb = pr.cell.bbox()
    ty = sb.bottom - TIE_SPACE - TAP_H
    tie_row(pr.cell, pr.pins, "ptap" if kind == "nmos" else "ntap", bb.left if kind == "nmos" else sb.left,
            sb.right, ty, "B", False)
    if kind == "pmos":
        nw = db.Region(pr.cell.begin_shapes_rec(pr.ly.layer(31, 0))).bbox()
        t = box(sb.left, ty, sb.right, ty + TAP_H).enlarged(NW_NTAP, NW_NTAP)
        paint(pr.cell, "NWell", nw + t)
