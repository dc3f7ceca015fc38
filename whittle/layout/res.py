"""rppd poly resistors: straight (one segment) or folded (n parallel segments in series, joined
by Metal1 at alternate ends), with every marker the kit's LVS needs and a substrate tie.

A body is GatPoly w x l under PolyRes 128/0 (exactly the body: the extracted l is its length),
SalBlock (0.2 wider than the poly, ending exactly Rppd.c from the head contacts), pSD and EXTBlock
(Rppd.b / Rppd.d enclosure). Dropping any of them turns the resistor into a silent poly short.
A folded resistor is n series devices in the Circuit (internal nets N1..), not one bent device."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, draw
from whittle.layout.layers import CNT, CNT_PITCH, box, contact_row, new_layout, rule, snap, um2dbu
from whittle.layout.mos import TAP_H, tie_row
from whittle.netlist.circuit import Circuit

SAL_CNT = rule("Rppd_c")       # SalBlock to Cont, min and max
SAL_EXT = rule("Sal_c")        # SalBlock extension over GatPoly
PSD_ENC = rule("Rppd_b")       # pSD enclosure of the poly
EXT_ENC = rule("Rppd_d")       # EXTBlock enclosure of the poly
EXT_PSD = rule("EXTB_c")       # EXTBlock to (unrelated) pSD
CNT_ENC_POLY = rule("Cnt_d")
M1_ENDCAP = rule("M1_c1")
HEAD = SAL_CNT + CNT + CNT_ENC_POLY   # poly past the body: 0.20 + 0.16 + 0.07 = 0.43
SEG_GAP = rule("Sal_b") + 2 * SAL_EXT  # SalBlocks of neighbouring segments stay Sal.b apart


def rppd(w: float, l: float, segments: int = 1, tie: bool = True, name: str | None = None,
         ly: db.Layout | None = None, labels: bool = True) -> Primitive:
    """rppd of `segments` bodies, each w x l um (total R ~ segments * 260 ohm/sq * l/w plus heads).
    Pins A, B (Metal1 head pads), BULK (Metal1 of the ptap row under the bodies; tie=True)."""
    if w < rule("Rppd_a") / 1000 - 1e-9 or l < rule("Rppd_e") / 1000 - 1e-9:
        raise ValueError("rppd: w >= 0.5 um (Rppd.a), l >= 0.5 um (Rppd.e)")
    ly = ly or new_layout()
    wd, ld = um2dbu(w), um2dbu(l)
    name = name or f"rppd_w{w:g}_l{l:g}_s{segments}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    pitch = wd + SEG_GAP
    cx = contact_row(wd, CNT, CNT_PITCH, CNT_ENC_POLY)
    pads = []   # (bottom pad, top pad) per segment
    for i in range(segments):
        x = i * pitch
        draw(cell, "GatPoly", box(x, -HEAD, x + wd, ld + HEAD))
        draw(cell, "PolyRes", box(x, 0, x + wd, ld))
        draw(cell, "SalBlock", box(x - SAL_EXT, 0, x + wd + SAL_EXT, ld))
        seg_pads = []
        for yc in (-SAL_CNT - CNT, ld + SAL_CNT):
            for c in cx:
                draw(cell, "Cont", box(x + c - CNT // 2, yc, x + c + CNT // 2, yc + CNT))
            seg_pads.append(box(x, yc - M1_ENDCAP, x + wd, yc + CNT + M1_ENDCAP))
        pads.append(seg_pads)
    right = (segments - 1) * pitch + wd
    body = box(0, -HEAD, right, ld + HEAD)
    draw(cell, "pSD", body.enlarged(PSD_ENC, PSD_ENC))
    draw(cell, "EXTBlock", body.enlarged(EXT_ENC, EXT_ENC))

    c = Circuit(name, ["A", "B", "BULK"] if tie else ["A", "B"])
    bulk = "BULK"
    nodes = ["A"] + [f"N{i}" for i in range(1, segments)] + ["B"]
    for i in range(segments):
        c.add(f"R{i + 1}", "rppd", (nodes[i], nodes[i + 1], bulk), w=w * 1e-6, l=l * 1e-6)
    # series joints: segment i to i+1 at the top when i is even, at the bottom when odd
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = pads[i][end], pads[i + 1][end]
        draw(cell, "Metal1", a + b)
    for i, seg_pads in enumerate(pads):
        for j, p in enumerate(seg_pads):
            joined = (i < segments - 1 and j == (1 if i % 2 == 0 else 0)) or \
                     (i > 0 and j == (1 if (i - 1) % 2 == 0 else 0))
            if not joined and not (i == 0 and j == 0) and not (i == segments - 1 and j == (segments % 2)):
                draw(cell, "Metal1", p)
    add_pin(cell, pins, "A", "Metal1", pads[0][0], labels)
    last_end = 1 if segments % 2 == 1 else 0
    add_pin(cell, pins, "B", "Metal1", pads[-1][last_end], labels)
    if tie:
        ty = body.bottom - EXT_ENC - EXT_PSD - rule("pSD_c1") - TAP_H
        tie_row(cell, pins, "ptap", 0, max(right, 2 * TAP_H), snap(ty, up=False), "BULK", labels)
    else:
        c.pins = ["A", "B", "BULK"]
    return Primitive(cell, c, pins, ly, substrate="BULK" if tie else None)
