"""Matched MOS groups on one Activ row: interdigitated and common-centroid pairs with dummies,
for input pairs and current mirrors.

A pattern is a string, one letter per *unit* of two gate fingers sharing a drain column (so sources
are common to every unit): 'ABBA' (common centroid), 'ABAB' (interdigitated), 'DABBAD' with dummy
units 'D' at the ends. All groups share the source S and body B; each letter has its own gate and
drain nets (nets={'A': ('GA', 'DA'), ...}; two letters may share a gate net, as in a mirror).

Floor plan: source strips to a Metal1 bus below (pin S); drain strips stacked up to one Metal3
track per drain net across the Activ (pin = track); each finger's poly gets a head above the Activ,
contacted and via'd to one Metal2 track per gate net (rows stacked upward); dummy units are tied
gate = drain = source (Metal1 beside the row, down to the source bus); body tie row at the bottom.
Two or more rows (e.g. 'ABBA' over 'BAAB', a 2-D common centroid) come from matched_rows(): the
rows are stacked and each net's tracks are extended to the left of the rows and joined by a
vertical Metal4 strap (one strap column per net)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, draw
from whittle.layout.layers import CNT, CNT_PITCH, RULES, box, contact_row, new_layout, rule, snap, um2dbu, via_rules
from whittle.layout.mos import (CNT_ENC_ACT, CNT_GATE, GATE_ENDCAP, M1_ENDCAP, M1_SPACE, NW_NTAP,
                                NW_PACT, PSD_ACT, PSD_GATE, SD_END, SD_MID, STRIP_W, TAP_H, tie_row)
from whittle.layout.route import pad_size, via_stack
from whittle.netlist.circuit import Circuit

HEAD = 300                     # poly / Metal1 gate head (0.30 x 0.30 meets M1.d)
V1 = via_rules("Via1")
TRACK2 = V1["size"] + 2 * V1["enc_hi"]          # Metal2 gate track height over a Via1
TRACK3 = pad_size("Metal3", "Via2", None)       # Metal3 drain track height = the stack's landing pad
MN_SPACE = rule("Mn_b")


def matched_row(kind: str, w_unit: float, l: float, pattern: str, nets: dict | None = None,
                name: str | None = None, ly: db.Layout | None = None, labels: bool = True,
                tap: bool = True) -> Primitive:
    """One row. w_unit = width of ONE finger (um); each letter is a unit of 2 fingers, so a letter
    used k times is a device of W = 2*k*w_unit, ng = 2*k. nets: letter -> (gate net, drain net);
    default ('G'+letter, 'D'+letter). 'D' is the dummy letter (tied to S, only at the row ends)."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(kind)
    core = pattern.strip("D")
    if "D" in core:
        raise ValueError("matched_row: dummy units only at the ends of the pattern")
    letters = sorted(set(core))
    nets = {ch: tuple((nets or {}).get(ch, (f"G{ch}", f"D{ch}"))) for ch in letters}
    ly = ly or new_layout()
    lg = um2dbu(l)
    wf = um2dbu(w_unit)
    if wf < TAP_H:
        raise ValueError("finger width below one contact (0.30 um)")
    name = name or f"{kind}_row_{pattern}_w{w_unit:g}_l{l:g}".replace(".", "p")
    cell = ly.create_cell(name)
    pins: list = []
    nf = 2 * len(pattern)
    ax = 2 * SD_END + nf * lg + (nf - 1) * SD_MID
    draw(cell, "Activ", box(0, 0, ax, wf))
    gates = [SD_END + i * (lg + SD_MID) for i in range(nf)]
    cols = [CNT_ENC_ACT + CNT // 2] + [g + lg + CNT_GATE + CNT // 2 for g in gates]
    cy = contact_row(wf, CNT, CNT_PITCH, CNT_ENC_ACT)
    c_bot, c_top = cy[0] - CNT // 2, cy[-1] + CNT // 2
    d_bot = c_bot - M1_ENDCAP

    drain_nets = list(dict.fromkeys(nets[ch][1] for ch in letters))
    gate_nets = list(dict.fromkeys(nets[ch][0] for ch in letters))
    m1_pad = pad_size("Metal1", None, "Via1")
    # drain tracks (Metal3) stacked from the bottom of the drain strips, Mn.b apart
    track_y = {}
    y = d_bot + max(m1_pad, TRACK3) // 2
    for n in drain_nets:
        track_y[n] = snap(y)
        y += TRACK3 + MN_SPACE
    d_top = max(c_top + M1_ENDCAP, d_bot + snap(RULES["M1_d"] * 1e6 / STRIP_W),
                max(track_y.values()) + max(m1_pad, TRACK3) // 2)
    bus_top = min(-200, d_bot - M1_SPACE)

    for i, x in enumerate(cols):
        for yy in cy:
            draw(cell, "Cont", box(x - CNT // 2, yy - CNT // 2, x + CNT // 2, yy + CNT // 2))
        unit = (i - 1) // 2
        is_source = i % 2 == 0 or pattern[unit] == "D"
        if is_source:
            draw(cell, "Metal1", box(x - STRIP_W // 2, bus_top, x + STRIP_W // 2, c_top + M1_ENDCAP))
        else:
            draw(cell, "Metal1", box(x - STRIP_W // 2, d_bot, x + STRIP_W // 2, d_top))
            ty = track_y[nets[pattern[unit]][1]]
            via_stack(cell, x, ty, "Metal1", "Metal3")
    add_pin(cell, pins, "S", "Metal1", box(0, bus_top - 300, ax, bus_top), labels)
    x_lo, x_hi = cols[0] - TRACK3 // 2, cols[-1] + TRACK3 // 2
    for n, ty in track_y.items():
        add_pin(cell, pins, n, "Metal3", box(x_lo, ty - TRACK3 // 2, x_hi, ty + TRACK3 // 2), labels)

    # gate heads: one row per gate net, rows upward; Metal2 track per row
    top_m1 = max(d_top, c_top + M1_ENDCAP)
    row_y = {}
    y = max(top_m1 + M1_SPACE + HEAD // 2, wf + rule("Cnt_e") + CNT // 2, wf + GATE_ENDCAP + HEAD // 2,
            top_m1 + MN_SPACE + pad_size("Metal2", "Via1", "Via2") // 2)   # M1.b; Mn.b to drain stack pads and
    # to the pads a matched_rows join puts on this track
    # a stack pad (pad_size) on a neighbouring track must keep Mn.b too (two-row joins cross them)
    row_dy = snap(max(HEAD + M1_SPACE, (TRACK2 + pad_size("Metal2", "Via1", "Via2")) / 2 + MN_SPACE))
    for n in gate_nets + (["_dummy"] if "D" in pattern else []):
        row_y[n] = snap(y)
        y += row_dy
    hh = HEAD // 2
    for i, g in enumerate(gates):
        ch = pattern[i // 2]
        gx = g + lg // 2
        ry = row_y["_dummy" if ch == "D" else nets[ch][0]]
        draw(cell, "GatPoly", box(g, -GATE_ENDCAP, g + lg, ry - hh))
        draw(cell, "GatPoly", box(gx - hh, ry - hh, gx + hh, ry + hh))
        draw(cell, "Cont", box(gx - CNT // 2, ry - CNT // 2, gx + CNT // 2, ry + CNT // 2))
        draw(cell, "Metal1", box(gx - hh, ry - hh, gx + hh, ry + hh))
        if ch != "D":
            v = V1["size"] // 2
            draw(cell, "Via1", box(gx - v, ry - v, gx + v, ry + v))
    for n in gate_nets:
        ry = row_y[n]
        add_pin(cell, pins, n, "Metal2", box(gates[0] + lg // 2 - hh, ry - TRACK2 // 2,
                                              gates[-1] + lg // 2 + hh, ry + TRACK2 // 2), labels)
    if "D" in pattern:
        # dummy heads joined on Metal1 and run outside the Activ down to the source bus
        ry = row_y["_dummy"]
        nl = len(pattern) - len(pattern.lstrip("D"))
        nr = len(pattern) - len(pattern.rstrip("D"))
        side_w = 300
        if nl:
            xr = gates[2 * nl - 1] + lg // 2 + hh
            xl = -M1_SPACE - side_w
            draw(cell, "Metal1", box(xl, ry - hh, xr, ry + hh))
            draw(cell, "Metal1", box(xl, bus_top - 300, xl + side_w, ry + hh))
        if nr:
            xl = gates[nf - 2 * nr] + lg // 2 - hh
            xr = ax + M1_SPACE + side_w
            draw(cell, "Metal1", box(xl, ry - hh, xr, ry + hh))
            draw(cell, "Metal1", box(xr - side_w, bus_top - 300, xr, ry + hh))
        draw(cell, "Metal1", box(-M1_SPACE - side_w if nl else 0, bus_top - 300,
                                 ax + M1_SPACE + side_w if nr else ax, bus_top))

    tap_y = bus_top - 300 - M1_SPACE - TAP_H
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

    pin_names = list(dict.fromkeys([n for ch in letters for n in nets[ch]] + ["S", "B"]))
    c = Circuit(name, pin_names)
    for ch in letters:
        k = pattern.count(ch)
        g, d = nets[ch]
        c.add(f"M{ch}", kind, (d, g, "S", "B"), role=f"group {ch}", w=2 * k * w_unit * 1e-6, l=l * 1e-6, ng=2 * k)
    nd = pattern.count("D")
    if nd:
        c.add("MDUM", kind, ("S", "S", "S", "B"), role="dummy", w=2 * nd * w_unit * 1e-6, l=l * 1e-6, ng=2 * nd)
    return Primitive(cell, c, pins, ly, substrate="B" if kind == "nmos" and tap else None)


def matched_rows(kind: str, w_unit: float, l: float, patterns: list, nets: dict | None = None,
                 name: str | None = None, ly: db.Layout | None = None, labels: bool = True) -> Primitive:
    """Rows of matched_row stacked bottom to top (patterns[0] at the bottom), every net joined
    across rows on Metal4 at the left. Pins (labels on the bottom row's tracks): gate nets
    (Metal2), drain nets (Metal3), S, B (Metal1)."""
    ly = ly or new_layout()
    name = name or f"{kind}_rows_{'_'.join(patterns)}_w{w_unit:g}_l{l:g}".replace(".", "p")
    rows = [matched_row(kind, w_unit, l, p, nets, name=f"{name}__r{i}", ly=ly, labels=False)
            for i, p in enumerate(patterns)]
    cell = ly.create_cell(name)
    from whittle.layout.cell import place
    from whittle.layout.route import wire
    placed, y = [], 0
    gap = 1000   # between rows: NWell.b-safe (0.62) and clear of the heads
    for r in rows:
        b = r.cell.bbox()
        placed.append(place(cell, r, 0, y - b.bottom))
        y += b.height() + gap
    net_order = rows[0].circuit.pins
    for r in rows[1:]:
        for n in r.circuit.pins:
            if n not in net_order:
                raise ValueError("matched_rows: every row must hold the same nets")
    left = min(p.box.left for pl in placed for p in pl.values())
    m4 = pad_size("Metal4", "Via3", None)
    pitch = m4 + rule("Mn_b")
    pins: list = []
    for k, n in enumerate(net_order):
        x = left - rule("Mn_b") - m4 // 2 - (len(net_order) - 1 - k) * pitch - 500
        x = snap(x, up=False)
        ys = []
        for pl in placed:
            pin = pl[n]
            c = pin.center
            wire(cell, pin.metal, [(pin.box.left, c.y), (x, c.y)], pin.box.height())
            via_stack(cell, x, c.y, pin.metal, "Metal4")
            ys.append(c.y)
        wire(cell, "Metal4", [(x, min(ys)), (x, max(ys))], m4)
        p0 = placed[0][n]
        add_pin(cell, pins, n, p0.metal, p0.box, labels)
    for r in rows:   # the row cells were copied flat: drop them so no orphan top cells remain
        ly.delete_cell(r.cell.cell_index())
    c = Circuit(name, list(net_order))
    for r in rows:
        for d in r.circuit.devices:
            try:
                prev = c.device(d.name)
                prev.params["w"] += d.params["w"]
                prev.params["ng"] += d.params["ng"]
            except KeyError:
                c.add(d.name, d.kind, d.nodes, role=d.role, **dict(d.params))
    return Primitive(cell, c, pins, ly, substrate=rows[0].substrate)


def common_centroid_pair(kind: str, w_unit: float, l: float, units: int = 2, nets: dict | None = None,
                         dummies: bool = True, ly: db.Layout | None = None, name: str | None = None) -> Primitive:
    """A 2-D common-centroid pair: `units` units of A and of B per row (even), rows ABBA.. / BAAB..,
    with one dummy unit at each row end when dummies. Each device: W = 4*units*w_unit."""
    if units % 2:
        raise ValueError("common_centroid_pair: even units per row")
    half = units // 2
    r1 = "A" * half + "B" * units + "A" * half
    r2 = "B" * half + "A" * units + "B" * half
    if dummies:
        r1, r2 = "D" + r1 + "D", "D" + r2 + "D"
    return matched_rows(kind, w_unit, l, [r1, r2], nets, name=name, ly=ly)


def interdigitated_pair(kind: str, w_unit: float, l: float, units: int = 2, nets: dict | None = None,
                        dummies: bool = True, ly: db.Layout | None = None, name: str | None = None) -> Primitive:
    """One row ABAB.. (units of each), dummy unit at both ends when dummies."""
    pat = "AB" * units
    return matched_row(kind, w_unit, l, ("D" + pat + "D") if dummies else pat, nets, name=name, ly=ly)
