"""Routing helpers: via arrays, via stacks between any two metals, Manhattan wires, pin-to-pin.

All sizes are dbu (1 nm). Pads and wires are sized from the kit rules (min width, via size and
enclosure, min area), so a stack dropped on a legal pin is itself legal; spacing to *other*
shapes is the caller's job (use min_space(metal))."""
from __future__ import annotations

import math

import klayout.db as db

from whittle.layout.cell import Pin, draw
from whittle.layout.layers import (METALS, VIA_ABOVE, box, metal, min_area, min_space, min_width,
                                   rule, snap, via_rules)

__all__ = ["via_array", "via_stack", "pad_size", "wire", "connect", "min_width", "min_space", "via_rules"]


def _array_space(via: str) -> int:
    """Via spacing that is legal for any array size (the larger 'array' rule where one exists)."""
    return {"Via1": rule("V1_b1"), "Via2": rule("Vn_b1"), "Via3": rule("Vn_b1"), "Via4": rule("Vn_b1"),
            "TopVia1": rule("TV1_b"), "TopVia2": rule("TV2_b")}[via]


def via_array(cell: db.Cell, via: str, b: db.Box, enc: int | None = None) -> int:
    """Fill box b with cuts of `via`, keeping `enc` (default: the larger metal enclosure) from its
    edges; at least one cut, centred. Returns the number of cuts."""
    r = via_rules(via)
    size, space = r["size"], _array_space(via)
    enc = max(r["enc_lo"], r["enc_hi"]) if enc is None else enc
    pitch = size + space
    nx = max(1, (b.width() - 2 * enc - size) // pitch + 1)
    ny = max(1, (b.height() - 2 * enc - size) // pitch + 1)
    x0 = b.left + snap((b.width() - ((nx - 1) * pitch + size)) / 2, up=False)
    y0 = b.bottom + snap((b.height() - ((ny - 1) * pitch + size)) / 2, up=False)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            draw(cell, via, box(x, y, x + size, y + size))
    return nx * ny


def pad_size(m: str, via_below: str | None, via_above: str | None) -> int:
    """Side of a square landing pad on metal m for the given vias (enclosure, width, area)."""
    m = metal(m)
    s = min_width(m)
    for v, key in ((via_below, "enc_hi"), (via_above, "enc_lo")):
        if v:
            r = via_rules(v)
            s = max(s, r["size"] + 2 * r[key])
    s = max(s, snap(math.sqrt(min_area(m))))
    return snap(s)


def via_stack(cell: db.Cell, x: int, y: int, m_from: str, m_to: str, w: int = 0, h: int = 0) -> db.Box:
    """Vias from m_from up (or down) to m_to centred at (x, y), with legal pads on every metal;
    w, h enlarge the pads (more cuts). Returns the pad box on m_to."""
    a, b = METALS.index(metal(m_from)), METALS.index(metal(m_to))
    lo, hi = min(a, b), max(a, b)
    pads = {}
    for i in range(lo, hi + 1):
        m = METALS[i]
        below = VIA_ABOVE[METALS[i - 1]] if i > lo else None
        above = VIA_ABOVE[m] if i < hi else None
        s = pad_size(m, below, above)
        pw, ph = max(s, snap(w)), max(s, snap(h))
        x0, y0 = snap(x - pw / 2, up=False), snap(y - ph / 2, up=False)
        pads[i] = box(x0, y0, x0 + pw, y0 + ph)
        draw(cell, m, pads[i])
    for i in range(lo, hi):
        v = VIA_ABOVE[METALS[i]]
        r = via_rules(v)
        via_array(cell, v, pads[i] & pads[i + 1], max(r["enc_lo"], r["enc_hi"]))
    return pads[b]


def wire(cell: db.Cell, m: str, points, width: int | None = None) -> db.Polygon:
    """A Manhattan wire through points [(x, y), ...] on metal m; square ends extended by w/2 so
    it fully covers the end pads. Width defaults to the metal's minimum width."""
    width = snap(width or min_width(m))
    pts = [db.Point(int(x), int(y)) for x, y in points]
    poly = db.Path(pts, width, width // 2, width // 2).polygon()
    cell.shapes(cell.layout().layer(*_ld(m))).insert(poly)
    return poly


def _ld(m):
    from whittle.layout.layers import L
    return L[metal(m)]


def _at(pin: Pin, frac):
    """A point inside pin's box: frac=(fx, fy) in 0..1 of its width/height; None = centre."""
    if frac is None:
        return pin.center
    b = pin.box
    return db.Point(snap(b.left + frac[0] * b.width(), up=False), snap(b.bottom + frac[1] * b.height(), up=False))


def connect(cell: db.Cell, a: Pin, b: Pin, m: str = "Metal3", width: int | None = None,
            corner: str = "hv", a_at=None, b_at=None) -> list:
    """Pin a to pin b: a via stack at each pin (centre, or a_at/b_at = (fx, fy) fractions of the
    pin box) up/down to metal m, then an L-shaped wire (corner 'hv' = horizontal first from a,
    'vh' = vertical first). The via stacks land pads on every metal in between: keep the path
    clear of other nets on those metals. Returns the wire points."""
    pa, pb = _at(a, a_at), _at(b, b_at)
    for p, pt in ((a, pa), (b, pb)):
        if metal(p.metal) != metal(m):
            via_stack(cell, pt.x, pt.y, p.metal, m)
    mid = (pb.x, pa.y) if corner == "hv" else (pa.x, pb.y)
    pts = [(pa.x, pa.y), mid, (pb.x, pb.y)]
    pts = [p for i, p in enumerate(pts) if i == 0 or p != pts[i - 1]]
    if len(pts) == 1:
        return pts
    w = width or min_width(m)
    pad = pad_size(m, None, None)
    seg = max(abs(pts[i + 1][0] - pts[i][0]) + abs(pts[i + 1][1] - pts[i][1]) for i in range(len(pts) - 1))
    if width is None and seg < 2 * pad + min_space(m):
        w = pad   # a short hop between two pads: as wide as the pads, so no notch is left
    wire(cell, m, pts, w)
    return pts
