"""cap_cmim: a single MIM capacitor and unit arrays (common-centroid patterns, dummy units).

Device: MIM 36/0 between Metal5 (bottom plate, encloses MIM by MIM.c) and TopMetal1 (top plate);
the top plate reaches the MIM only through Vmim 129/0 cuts (MIM.d enclosure). Without Vmim the
top terminal floats in extraction, so every unit gets a full Vmim array.

Arrays: units on a grid with one shared bottom net (Metal5 plates bridged), each unit's top plate
taken up to a TopMetal2 stripe of its group (TopVia2), stripes tied to one TopMetal1 bar per group
on the left (the group's pin). Pattern rows are strings, one letter per unit, e.g.
["ABBA", "BAAB"]; any letter is a group (use 'D' for dummies and map it to the bottom net)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, draw
from whittle.layout.layers import box, new_layout, rule, snap, um2dbu, via_rules
from whittle.layout.route import via_array
from whittle.netlist.circuit import Circuit

MIM_M5 = rule("Mim_c")        # Metal5 enclosure of MIM
MIM_VMIM = rule("Mim_d")      # MIM enclosure of Vmim
MIM_SPACE = rule("Mim_b")
TM1_MIM = rule("Mim_e")       # unrelated TopMetal1 to MIM
VMIM = rule("TV1_a")          # Vmim cut = TopVia1 size
VMIM_SPACE = 2 * rule("TV1_b")  # 0.84: the cut spacing the kit's own cmim uses for Vmim
TM1_W, TM1_S = rule("TM1_a"), rule("TM1_b")
TM2_W, TM2_S = rule("TM2_a"), rule("TM2_b")
SLIT_MAX = round(30.0 / 0.001)  # Slt.c: metal wider than 30 um needs slits; units stay below


def _unit(cell, x, y, w, l):
    """One unit at (x, y) lower-left of the MIM; returns (mim, top plate) boxes."""
    mim = box(x, y, x + w, y + l)
    draw(cell, "MIM", mim)
    draw(cell, "Metal5", mim.enlarged(MIM_M5, MIM_M5))
    pitch = VMIM + VMIM_SPACE
    nx = max(1, (w - 2 * MIM_VMIM - VMIM) // pitch + 1)
    ny = max(1, (l - 2 * MIM_VMIM - VMIM) // pitch + 1)
    x0 = x + snap((w - (nx - 1) * pitch - VMIM) / 2, up=False)
    y0 = y + snap((l - (ny - 1) * pitch - VMIM) / 2, up=False)
    for i in range(nx):
        for j in range(ny):
            draw(cell, "Vmim", box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + VMIM, y0 + j * pitch + VMIM))
    draw(cell, "TopMetal1", mim)
    return mim


def _check(w, l):
    if min(w, l) < max(TM1_W, rule("Mim_a")) or max(w, l) + 2 * MIM_M5 > SLIT_MAX:
        raise ValueError("cmim unit side must be within [1.64, 28.8] um (TM1.a, Slt.c)")


def cmim(w: float, l: float, name: str | None = None, ly: db.Layout | None = None,
         labels: bool = True) -> Primitive:
    """One cap_cmim w x l um. Pins PLUS (TopMetal1 top plate), MINUS (Metal5 bottom plate)."""
    ly = ly or new_layout()
    wd, ld = um2dbu(w), um2dbu(l)
    _check(wd, ld)
    name = name or f"cmim_w{w:g}_l{l:g}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    mim = _unit(cell, 0, 0, wd, ld)
    add_pin(cell, pins, "PLUS", "TopMetal1", mim, labels)
    add_pin(cell, pins, "MINUS", "Metal5", mim.enlarged(MIM_M5, MIM_M5), labels)
    c = Circuit(name, ["PLUS", "MINUS"])
    c.add("C1", "cmim", ("PLUS", "MINUS"), w=w * 1e-6, l=l * 1e-6)
    return Primitive(cell, c, pins, ly)


def common_centroid(n_a: int, n_b: int = None, dummies: bool = False) -> list:
    """A two-group pattern with a common centroid: rows of ABBA / BAAB (n_a = n_b units each,
    even), optionally ringed by dummy units 'D'."""
    n_b = n_a if n_b is None else n_b
    if n_a != n_b or n_a % 2:
        raise ValueError("common_centroid: equal, even unit counts")
    cols = 4 if n_a >= 4 and n_a % 4 == 0 else 2
    rows = (2 * n_a) // cols
    pat = []
    for r in range(rows):
        row = ("ABBA" if cols == 4 else "AB") if r % 2 == 0 else ("BAAB" if cols == 4 else "BA")
        pat.append(row)
    if dummies:
        pat = ["D" * (cols + 2)] + ["D" + r + "D" for r in pat] + ["D" * (cols + 2)]
    return pat


def cmim_array(w: float, l: float, pattern: list, nets: dict | None = None, bottom: str = "BOT",
               name: str | None = None, ly: db.Layout | None = None, labels: bool = True) -> Primitive:
    """Units of w x l um laid out as pattern (list of row strings, first row at the top).
    nets maps each letter to its top-plate net (default: the letter itself); mapping a letter
    to `bottom` ties those units' top plates to the bottom plate (dummies).
    Pins: one per top net on its TopMetal1 bar (left of the array), `bottom` on Metal5."""
    ly = ly or new_layout()
    wd, ld = um2dbu(w), um2dbu(l)
    _check(wd, ld)
    letters = sorted({ch for row in pattern for ch in row})
    nets = {ch: (nets or {}).get(ch, ch) for ch in letters}
    name = name or ("cmim_arr_" + "_".join(pattern) + f"_w{w:g}_l{l:g}").replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    gap = max(TM1_S, MIM_SPACE)
    max_groups = max(len(set(r)) for r in pattern)
    span_max = max_groups * TM2_W + (max_groups - 1) * TM2_S
    px, py = wd + gap, max(ld + gap, span_max + TM2_S)   # TM2.b between stripes of neighbouring rows
    nrow = len(pattern)
    ncol = max(len(r) for r in pattern)
    tv2 = via_rules("TopVia2")
    circ = Circuit(name, [n for n in dict.fromkeys(nets[ch] for ch in letters) if n != bottom] + [bottom])

    stripes = {ch: [] for ch in letters}     # TM2 stripe boxes per group
    k = 0
    for r, row in enumerate(pattern):
        y = (nrow - 1 - r) * py
        groups = sorted(set(row))
        span = len(groups) * TM2_W + (len(groups) - 1) * TM2_S
        if span > ld:
            raise ValueError(f"cmim_array: unit l={l} um too short for {len(groups)} TM2 stripes "
                             f"({span / 1000:g} um); use l >= {span / 1000:g} um or fewer groups per row")
        sy0 = y + snap((ld - span) / 2, up=False)
        gy = {g: sy0 + i * (TM2_W + TM2_S) for i, g in enumerate(groups)}
        for c, ch in enumerate(row):
            x = c * px
            mim = _unit(cell, x, y, wd, ld)
            via_array(cell, "TopVia2", mim & box(x, gy[ch], x + wd, gy[ch] + TM2_W), tv2["enc_lo"])
            k += 1
            if nets[ch] == bottom:
                continue      # a unit shorted top-to-bottom is no device for LVS (extraction drops it)
            circ.add(f"C{k}", "cmim", (nets[ch], bottom), w=w * 1e-6, l=l * 1e-6, role=f"unit {ch} r{r} c{c}")
        for g in groups:
            stripes[g].append(gy[g])
        # bottom plates of neighbours bridged on Metal5
        if ncol > 1:
            draw(cell, "Metal5", box(0, y + ld // 2 - TM1_W // 2, (ncol - 1) * px + wd, y + ld // 2 + TM1_W // 2))
    if nrow > 1:
        draw(cell, "Metal5", box(wd // 2 - TM1_W // 2, 0, wd // 2 + TM1_W // 2, (nrow - 1) * py + ld))

    right = (ncol - 1) * px + wd
    bars = {}
    for i, g in enumerate(letters):
        x1 = -max(TM1_S, TM1_MIM) - i * (TM2_W + TM1_S)   # TM1.b to the top plates
        x0 = x1 - TM2_W
        ys = stripes[g]
        bar = box(x0, min(ys), x1, max(ys) + TM2_W)
        for sy in ys:
            draw(cell, "TopMetal2", box(x0, sy, right, sy + TM2_W))
            via_array(cell, "TopVia2", box(x0, sy, x1, sy + TM2_W), tv2["enc_lo"])
        if nets[g] == bottom:
            draw(cell, "TopMetal1", bar)
            # drop to the bottom plate: extend the Metal5 under the bar and stack TopVia1
            m5 = box(x0, bar.bottom, -MIM_M5, bar.top)
            draw(cell, "Metal5", m5)
            via_array(cell, "TopVia1", bar, via_rules("TopVia1")["enc_hi"])
        else:
            bars[g] = add_pin(cell, pins, nets[g], "TopMetal1", bar, labels)
    # bottom pin: the Metal5 plate of the lower-left unit
    y_ll = (nrow - 1 - (nrow - 1)) * py
    add_pin(cell, pins, bottom, "Metal5", box(-MIM_M5, y_ll - MIM_M5, wd + MIM_M5, y_ll + ld + MIM_M5), labels)
    return Primitive(cell, circ, pins, ly)
