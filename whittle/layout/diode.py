"""dantenna / dpantenna diode stripes for the ESD cell, each stripe between two tie stripes.

dantenna : N+ Activ stripes in the PWell (cathode C), ptap stripes between (anode A = substrate).
dpantenna: P+ Activ stripes (pSD) in an NWell (anode A), ntap stripes between (cathode C = well).
Every stripe carries Recog.diode 99/31 (no diode is extracted without it). Stripes are w x l um
(w across, l along); the Circuit holds one diode per stripe (A = w*l, P = 2(w+l))."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, draw
from whittle.layout.layers import CNT, CNT_PITCH, RULES, box, contact_row, new_layout, rule, snap, um2dbu
from whittle.layout.mos import CNT_ENC_ACT, NW_NTAP, NW_PACT, PSD_ACT, PSD_TAP, TAP_H
from whittle.netlist.circuit import Circuit

GAP = 400     # diode Activ to tie Activ: pSD.d (0.18) + pSD.c1, pSD.c + pSD.d1, Act.b, with margin


def _fill_cuts(cell, b: db.Box):
    h = CNT // 2
    for x in contact_row(b.width(), CNT, CNT_PITCH, CNT_ENC_ACT):
        for y in contact_row(b.height(), CNT, CNT_PITCH, CNT_ENC_ACT):
            draw(cell, "Cont", box(b.left + x - h, b.bottom + y - h, b.left + x + h, b.bottom + y + h))


def diode_stripes(kind: str, w: float, l: float, n: int = 1, name: str | None = None,
                  ly: db.Layout | None = None, labels: bool = True) -> Primitive:
    """n stripes of w x l um. Pins: the stripes' net on a Metal1 bar above (C for dantenna,
    A for dpantenna), the ties' net on a Metal1 bar below (A resp. C)."""
    if kind not in ("dantenna", "dpantenna"):
        raise ValueError(kind)
    ly = ly or new_layout()
    wd, ld = um2dbu(w), um2dbu(l)
    if min(wd, ld) < CNT + 2 * CNT_ENC_ACT:
        raise ValueError("diode stripe narrower than one contact (0.30 um)")
    name = name or f"{kind}_w{w:g}_l{l:g}_n{n}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    stripe_net, tie_net = ("C", "A") if kind == "dantenna" else ("A", "C")
    pitch = wd + 2 * GAP + TAP_H
    # pSD.k: a ptap stripe needs its pSD >= 0.25 um2
    tl = max(ld, snap(RULES["pSD_k"] * 1e6 / (TAP_H + 2 * PSD_TAP)) - 2 * PSD_TAP)
    ty0 = (ld - tl) // 2
    ties, stripes = [], []
    for i in range(n + 1):
        x = i * pitch
        t = box(x, ty0, x + TAP_H, ty0 + tl)
        ties.append(t)
        if i < n:
            stripes.append(box(x + TAP_H + GAP, 0, x + TAP_H + GAP + wd, ld))
    for t in ties:
        draw(cell, "Activ", t)
        _fill_cuts(cell, t)
        if kind == "dantenna":
            draw(cell, "pSD", t.enlarged(PSD_TAP, PSD_TAP))
    for s in stripes:
        draw(cell, "Activ", s)
        draw(cell, "Recog.diode", s)
        _fill_cuts(cell, s)
        if kind == "dpantenna":
            draw(cell, "pSD", s.enlarged(PSD_ACT, PSD_ACT))
    # Metal1: stripes up to the top bar, ties down to the bottom bar
    bar_h = 300
    wide_space = rule("M1_e")     # M1.e: wide Metal1 (stripes, bars) keeps 0.22
    top_y = max(ld, ty0 + tl) + wide_space
    bot_y = min(0, ty0) - wide_space
    right = ties[-1].right
    for s in stripes:
        draw(cell, "Metal1", box(s.left, s.bottom, s.right, top_y))
    for t in ties:
        draw(cell, "Metal1", box(t.left, bot_y, t.right, t.top))
    add_pin(cell, pins, stripe_net, "Metal1", box(stripes[0].left, top_y, stripes[-1].right, top_y + bar_h), labels)
    add_pin(cell, pins, tie_net, "Metal1", box(0, bot_y - bar_h, right, bot_y), labels)
    if kind == "dpantenna":
        nw = box(0, min(0, ty0), right, max(ld, ty0 + tl)).enlarged(max(NW_PACT, NW_NTAP), max(NW_PACT, NW_NTAP))
        draw(cell, "NWell", nw)
    c = Circuit(name, ["A", "C"])
    for i in range(n):
        c.add(f"D{i + 1}", kind, ("A", "C"), w=w * 1e-6, l=l * 1e-6)
    return Primitive(cell, c, pins, ly, substrate="A" if kind == "dantenna" else None)
