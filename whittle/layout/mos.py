"""sg13_lv_nmos / sg13_lv_pmos with ng fingers, a gate contact bar and a body tie.

Floor plan (y up):   gate M1/poly bar (pin G, Metal1)
                     Activ with ng vertical gates; drains (odd S/D columns) strapped on Metal2 (pin D)
                     source strips run down to a Metal1 bus (pin S)
                     body tie row: ptap (nmos) or ntap in the NWell (pmos) (pin B, Metal1)
Every dimension is a kit rule (names in comments); w is the total width over all fingers."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, draw
from whittle.layout.layers import (CNT, RULES, CNT_PITCH, box, contact_row, new_layout, rule, snap, um2dbu,
                                   via_rules)
from whittle.netlist.circuit import Circuit

CNT_ENC_ACT = rule("Cnt_c")        # Activ enclosure of Cont
CNT_ENC_POLY = rule("Cnt_d")       # GatPoly enclosure of Cont
CNT_GATE = rule("Cnt_f")           # Cont (on Activ) to gate
CNT_POLY_ACT = rule("Cnt_e")       # Cont on GatPoly to Activ
GATE_ENDCAP = rule("Gat_c")        # gate extension past Activ
POLY_ACT = rule("Gat_d")           # field GatPoly to Activ
M1_SPACE = rule("M1_b")
M1_ENDCAP = rule("M1_c1")
V1 = via_rules("Via1")
V1_SIDE = rule("V1_c")             # Metal1 side enclosure of Via1
STRIP_W = V1["size"] + 2 * V1_SIDE  # S/D strip width: holds a Via1
PSD_TAP = rule("pSD_c1")           # pSD enclosure of a ptap Activ
PSD_ACT = rule("pSD_c")            # pSD enclosure of pMOS Activ
PSD_GATE = rule("pSD_i")           # pSD enclosure of the pMOS gate
NW_PACT = rule("NW_c")             # NWell enclosure of P+ Activ
NW_NTAP = rule("NW_e")             # NWell enclosure of N+ Activ (tie)
TAP_H = CNT + 2 * CNT_ENC_ACT      # tap Activ height: one contact row
BUS_H = 300                        # source bus height (wider than M1.a for current)
GATE_BAR = 300                     # gate poly / M1 bar height: 0.30 x >=0.30 meets M1.d (0.09 um2)

SD_END = CNT_ENC_ACT + CNT + CNT_GATE   # Activ end to first gate
SD_MID = CNT + 2 * CNT_GATE             # gate to gate (one contacted S/D)


def _cuts(cell, x0, y0, x1, y1, enc):
    """Fill a rectangle with Cont cuts at the kit pitch, enclosure enc."""
    xs = contact_row(x1 - x0, CNT, CNT_PITCH, enc)
    ys = contact_row(y1 - y0, CNT, CNT_PITCH, enc)
    h = CNT // 2
    for x in xs:
        for y in ys:
            draw(cell, "Cont", box(x0 + x - h, y0 + y - h, x0 + x + h, y0 + y + h))


def tie_row(cell, pins, kind: str, x0: int, x1: int, y0: int, net: str = "B", label: bool = True):
    """A horizontal body tie: Activ one contact high with Metal1 on top (pin net).
    kind 'ptap' adds pSD (PWell tie); 'ntap' is plain N+ Activ (the caller provides the NWell)."""
    if kind == "ptap":   # pSD.k: the tie's pSD must reach the minimum pSD area
        min_len = snap(RULES["pSD_k"] * 1e6 / (TAP_H + 2 * PSD_TAP)) - 2 * PSD_TAP
        if x1 - x0 < min_len:
            x1 = x0 + min_len
    a = box(x0, y0, x1, y0 + TAP_H)
    draw(cell, "Activ", a)
    if kind == "ptap":
        draw(cell, "pSD", a.enlarged(PSD_TAP, PSD_TAP))
    _cuts(cell, x0, y0, x1, y0 + TAP_H, CNT_ENC_ACT)
    return add_pin(cell, pins, net, "Metal1", a, label=label)


def mos(kind: str, w: float, l: float, ng: int = 1, tap: bool = True, name: str | None = None,
        ly: db.Layout | None = None, labels: bool = True, sep_bus: int = 0, sep_gate: int = 0,
        d_cuts: int | None = None) -> Primitive:
    """One MOS device.  kind: 'nmos' | 'pmos'; w, l in um (w total, w/ng >= 0.30 and on the 5 nm
    grid); ng fingers; tap draws the body tie (pin B).  Pins: D (Metal2), G, S, B (Metal1).
    sep_bus, sep_gate (nm, default 0): extra distance from the drain strips to the source bus, from the
    source strips to the gate bar (less Metal1 coupling between the terminals' nets). d_cuts: at most
    this many contacts per drain strip (centred), so the drain strips are short beside the source strips."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    ly = ly or new_layout()
    lg = um2dbu(l)
    wf = round(w * 1000 / ng)
    if wf % 5 or abs(wf * ng - w * 1000) > 1e-6:
        raise ValueError(f"w/ng = {w}/{ng} um is not on the 5 nm grid")
    if wf < TAP_H:
        raise ValueError(f"finger width {wf} nm < {TAP_H} nm (one contact)")
    if lg < rule("Gat_a"):
        raise ValueError("l below Gat.a")
    name = name or f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []

    ax = 2 * SD_END + ng * lg + (ng - 1) * SD_MID
    draw(cell, "Activ", box(0, 0, ax, wf))
    gates = [SD_END + i * (lg + SD_MID) for i in range(ng)]
    cols = [CNT_ENC_ACT + CNT // 2] + [g + lg + CNT_GATE + CNT // 2 for g in gates]

    cy = contact_row(wf, CNT, CNT_PITCH, CNT_ENC_ACT)
    c_bot, c_top = cy[0] - CNT // 2, cy[-1] + CNT // 2
    cy_d = cy
    if d_cuts and len(cy) > d_cuts:
        k0 = (len(cy) - d_cuts) // 2
        cy_d = cy[k0:k0 + d_cuts]
    d_bot = cy_d[0] - CNT // 2 - M1_ENDCAP
    d_top = max(cy_d[-1] + CNT // 2 + M1_ENDCAP, d_bot + snap(RULES["M1_d"] * 1e6 / STRIP_W))   # M1.d on the strip
    bus_top = min(-M1_SPACE, d_bot - M1_SPACE)
    bus_top = min(bus_top, -GATE_ENDCAP - 20)      # keep the bus clear of the gate end (visual)
    bus_top = -200 if bus_top > -200 else bus_top
    bus_top -= sep_bus
    src_x, drn_x = cols[0::2], cols[1::2]
    for i, x in enumerate(cols):
        for y in (cy if i % 2 == 0 else cy_d):
            draw(cell, "Cont", box(x - CNT // 2, y - CNT // 2, x + CNT // 2, y + CNT // 2))
        if i % 2 == 0:
            draw(cell, "Metal1", box(x - STRIP_W // 2, bus_top, x + STRIP_W // 2, c_top + M1_ENDCAP))
        else:
            draw(cell, "Metal1", box(x - STRIP_W // 2, d_bot, x + STRIP_W // 2, d_top))
    add_pin(cell, pins, "S", "Metal1", box(min(0, src_x[0] - STRIP_W // 2), bus_top - BUS_H,
                                           max(ax, src_x[-1] + STRIP_W // 2), bus_top), labels)

    # drains: one Via1 per strip, a Metal2 strap across (pin D)
    vy = snap((d_bot + d_top) / 2, up=False)
    hv = V1["size"] // 2
    for x in drn_x:
        draw(cell, "Via1", box(x - hv, vy - hv, x + hv, vy + hv))
    m2_h = V1["size"] + 2 * V1["enc_hi"]
    x0, x1 = drn_x[0] - hv - V1["enc_hi"], drn_x[-1] + hv + V1["enc_hi"]
    m2_len = snap(RULES["Mn_d"] * 1e6 / m2_h)
    if x1 - x0 < m2_len:
        c = (x0 + x1) // 2
        x0, x1 = snap(c - m2_len / 2, up=False), snap(c + m2_len / 2)
    add_pin(cell, pins, "D", "Metal2", box(x0, vy - m2_h // 2, x1, vy + m2_h // 2), labels)

    # gates joined by a poly bar above the Activ, contacted, Metal1 bar on top (pin G)
    g_bot = max(d_top + M1_SPACE, wf + POLY_ACT, c_top + M1_ENDCAP + M1_SPACE)
    g_bot = max(g_bot, wf + CNT_POLY_ACT - CNT_ENC_POLY) + sep_gate
    g_top = g_bot + GATE_BAR
    gx0, gx1 = gates[0], gates[-1] + lg
    if gx1 - gx0 < 310:
        c = (gx0 + gx1) // 2
        gx0, gx1 = snap(c - 155, up=False), snap(c + 155)
    for g in gates:
        draw(cell, "GatPoly", box(g, -GATE_ENDCAP, g + lg, g_bot))
    draw(cell, "GatPoly", box(gx0, g_bot, gx1, g_top))
    _cuts(cell, gx0, g_bot, gx1, g_top, CNT_ENC_POLY)
    add_pin(cell, pins, "G", "Metal1", box(gx0, g_bot, gx1, g_top), labels)

    tap_y = bus_top - BUS_H - M1_SPACE - TAP_H
    if kind == "pmos":
        dev_psd = box(-PSD_ACT, -PSD_GATE, ax + PSD_ACT, wf + PSD_GATE)
        tap_y = min(tap_y, dev_psd.bottom - rule("pSD_d") - TAP_H)
        draw(cell, "pSD", dev_psd)
    if tap:
        tie_row(cell, pins, "ptap" if kind == "nmos" else "ntap", 0, ax, tap_y, "B", labels)
    if kind == "pmos":
        nw = box(-NW_PACT, -NW_PACT, ax + NW_PACT, wf + NW_PACT)
        if tap:
            nw = nw + box(0, tap_y, ax, tap_y + TAP_H).enlarged(NW_NTAP, NW_NTAP)
        draw(cell, "NWell", nw)

    c = Circuit(name, ["D", "G", "S", "B"])
    c.add("M1", kind, ("D", "G", "S", "B"), w=w * 1e-6, l=l * 1e-6, ng=ng)
    return Primitive(cell, c, pins, ly, substrate="B" if kind == "nmos" and tap else None)


def nmos(w, l, ng=1, **kw) -> Primitive:
    return mos("nmos", w, l, ng, **kw)


def pmos(w, l, ng=1, **kw) -> Primitive:
    return mos("pmos", w, l, ng, **kw)
