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
from whittle.layout.layers import box, min_space, new_layout, snap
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
    out = Primitive(cell, prim.circuit, pins, ly)
    out.ring_inner = inner     # the ring's inner edge (the rail straps of esd.draw land on its bottom bar)
    return out, ring_pin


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
    rb = _Rows(top)
    items = {}
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        (path, (d, g, s, b), p), = by_kind[kind]
        if b != rail:
            raise ValueError(f"{path}: body {b}, the row ties it to {rail}")
        prim = mos(kind, _um(p["w"]), _um(p["l"]), int(p.get("ng", 1)), tap=False, ly=ly)
        items[kind] = Item(prim, {"D": d, "G": g, "S": s}, jumper=("S",) if s == rail else ())
    diode_cols, diode_info = [], []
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
        it = Item(prim, nets, mos=False, extra_pins=extra)
        stripe_pin, tie_pin = ("C", "A") if kind == "dantenna" else ("A", "C")
        pb = {p.net: p.box for p in prim.pins}
        diode_info.append((it, ring_net, pb[stripe_pin], pb[tie_pin],
                           _ring_inner(prim) if ring_pin is not None else None,
                           ring_pin is not None and not untied_guard_ring))
        diode_cols.append(it)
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
    pad = pad_pin(top, snap((a + b) / 2, up=False), rb.lane_y["PAD"])
    _strengthen(top, rb, diode_info, pad, [items["nmos"], items["pmos"]])
    rb.label_pins([n for n in circuit.pins if n != "PAD"])
    add_boundary(top, 300)
    return write_top(top, gds_path)


def _track_span(top, rb, net):
    m, b = rb.pin_labels[net]
    return b.left, b.right


# -- low-resistance current paths -------------------------------------------------------------------
# The row router gives every pin one Via1/Via2/Via3 and 0.38 um tracks (~9 ohm a cut): at 10 mA
# that alone moved the clamp voltage by tens of mV after extraction. The diode blocks therefore get
# (PAD) a Metal2..Metal5 plate over their stripes, Via1 columns on every stripe and via arrays
# between the plates, and a wide Metal5 strap to the pad's Metal5 square; (VSS, dantenna) Metal1
# from its tie bar to its ring and from the ring down to the n row's ptap tie row; (VDD, dpantenna)
# Metal1 from its tie bar to its ring, a via stack (arrays) on the ring's bottom bar up to TopMetal1
# and a TopMetal1 strap to a stack on the p row's ntap tie row. The row router's own routes stay.

STRAP_W = 3000      # Metal5 / TopMetal1 strap width (dbu)
PLATE_CLEAR = 400   # PAD plate bottom above the tie bar (the tie bar's Metal2 stub, Mn.e wide spacing)
CLEAR = 400         # new shapes keep this from other shapes on their layer (>= Mn.e 0.24)
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


class _Rows(RowBlock):
    """RowBlock that remembers where each item went (the placement transformation)."""

    def __init__(self, top):
        super().__init__(top)
        self.trans = {}

    def _place_item(self, it, x, y_row):
        bb = it.prim.cell.bbox()
        self.trans[id(it)] = db.Trans(x - bb.left, y_row + self._dy(it))
        return super()._place_item(it, x, y_row)


def _ring_inner(prim):
    return prim.ring_inner


def _region(top, layer) -> db.Region:
    from whittle.layout.layers import L
    r = db.Region(top.begin_shapes_rec(top.layout().layer(*L[layer])))
    r.merge()
    return r


def _clear(top, layer, b: db.Box, space: int = CLEAR, allow: db.Region | None = None) -> bool:
    """Nothing on layer within `space` of b (shapes interacting with `allow` excepted)."""
    r = _region(top, layer)
    if allow is not None:
        r = r.not_interacting(allow)
    return r.interacting(db.Region(b.enlarged(space, space))).is_empty()


def _stack(top, boxes: dict):
    """Metal boxes {metal: box} drawn, and a via array between each adjacent pair (their overlap)."""
    from whittle.layout.layers import METALS, VIA_ABOVE
    for m, b in boxes.items():
        if m != "Metal1":
            draw_shape(top, m, b)
    ms = [m for m in METALS if m in boxes]
    for lo, hi in zip(ms, ms[1:]):
        via_array(top, VIA_ABOVE[lo], boxes[lo] & boxes[hi])


def _strengthen(top, rb, diode_info, pad: db.Box, clamps=()):
    for it, ring_net, sbar, tbar, inner, tied in diode_info:
        t = rb.trans[id(it)]
        sbar, tbar = sbar.transformed(t), tbar.transformed(t)
        _pad_plate(top, sbar, tbar, pad)
    for it in clamps:
        _clamp_plate(top, it, rb.trans[id(it)], pad)
    for it, ring_net, sbar, tbar, inner, tied in diode_info:
        if inner is None or not tied:
            continue          # no ring, or a ring left untied on purpose (guard-rule fault switches)
        t = rb.trans[id(it)]
        tbar, inner = tbar.transformed(t), inner.transformed(t)
        ring_bot = box(inner.left - TAP_H, inner.bottom - TAP_H, inner.right + TAP_H, inner.bottom)
        # tie bar down to the ring's bottom bar, Metal1
        draw_shape(top, "Metal1", box(tbar.left, ring_bot.top - 10, tbar.right, tbar.bottom + 10))
        if ring_net == rb.rail_n:
            _, tie = rb.pin_labels[rb.rail_n]
            draw_shape(top, "Metal1", box(ring_bot.left, tie.top - 10, ring_bot.right, ring_bot.bottom + 10))
        else:
            _, tie = rb.pin_labels[rb.rail_p]
            _vdd_strap(top, ring_bot, tie, pad, rb.row_x1)


def _pad_plate(top, sbar: db.Box, tbar: db.Box, pad: db.Box):
    """Metal2..Metal5 plate over the stripes (Via1 columns on each stripe) and a Metal5 strap to the pad."""
    plate = box(sbar.left, tbar.top + PLATE_CLEAR, sbar.right, sbar.top)
    comb = (_region(top, "Metal1") & db.Region(plate)).interacting(db.Region(sbar))
    for s in (comb - db.Region(box(plate.left, sbar.bottom, plate.right, sbar.top))).each():
        sb = s.bbox()
        _vias(top, "Via1", box(sb.left, plate.bottom, sb.right, sbar.top))
    for m in STACK[1:]:
        draw_shape(top, m, plate)
    for v in VIAS[1:]:
        _vias(top, v, plate)
    yc = pad.center().y
    h = box(min(plate.left, pad.left), yc - STRAP_W // 2, max(plate.right, pad.right), yc + STRAP_W // 2)
    xl = max(plate.left, min(plate.right, pad.center().x) - STRAP_W)
    v = box(xl, min(plate.bottom, h.bottom), min(plate.right, xl + STRAP_W), max(plate.top, h.top))
    draw_shape(top, "Metal5", h)
    draw_shape(top, "Metal5", v)


def _vdd_strap(top, ring_bot: db.Box, tie: db.Box, pad: db.Box, x_max: int):
    """Ring bottom bar -> TopMetal1 -> the p row's tie row, TopMetal1 clear of the pad square."""
    tm_sp = min_space("TopMetal1")
    s_h = STRAP_W
    # stack on the ring's bottom bar; Metal5 / TopMetal1 hang below it (nothing else there on those)
    b_lo = box(ring_bot.left, ring_bot.top - s_h, ring_bot.right, ring_bot.top)
    if not _clear(top, "Metal5", b_lo):
        raise ValueError(f"esd: VDD stack under the dpantenna ring meets Metal5 at {b_lo}")
    _stack(top, {"Metal1": ring_bot, "Metal2": ring_bot, "Metal3": ring_bot, "Metal4": ring_bot,
                 "Metal5": b_lo, "TopMetal1": b_lo})
    pad_keep = pad.enlarged(tm_sp, tm_sp)
    for dx in sorted(range(-ring_bot.width(), x_max - ring_bot.left, 100), key=abs):
        xa = snap(ring_bot.left + dx)
        if xa < 0 or xa + STRAP_W > x_max:
            continue
        vert = box(xa, b_lo.bottom, xa + STRAP_W, tie.top)
        horiz = box(min(xa, b_lo.left), b_lo.bottom, max(xa + STRAP_W, b_lo.right), b_lo.top)
        if vert.overlaps(pad_keep) or horiz.overlaps(pad_keep) or not _clear(top, "TopMetal1", vert, tm_sp, db.Region(b_lo)):
            continue
        stack = box(xa, tie.bottom, xa + STRAP_W, tie.top)
        m5 = box(xa, tie.top - s_h, xa + STRAP_W, tie.top)
        if not all(_clear(top, m, stack) for m in STACK[1:4]) or not _clear(top, "Metal5", m5, allow=db.Region(b_lo)):
            continue
        draw_shape(top, "TopMetal1", vert)
        draw_shape(top, "TopMetal1", horiz)
        _stack(top, {"Metal1": stack, "Metal2": stack, "Metal3": stack, "Metal4": stack,
                     "Metal5": m5, "TopMetal1": m5})
        return
    raise ValueError("esd: no place for the VDD TopMetal1 strap clear of the pad")


def _vias(top, via: str, b: db.Box, enc: int | None = None) -> int:
    """route.via_array, but cuts that would come closer than the array spacing to a cut already
    there (the row router's pin vias) are left out."""
    from whittle.layout.route import _array_space
    from whittle.layout.layers import via_rules
    old = _region(top, via)
    tmp = top.layout().create_cell("_esd_vias_tmp")
    n = via_array(tmp, via, b, enc)
    from whittle.layout.layers import L
    li = top.layout().layer(*L[via])
    sp = _array_space(via)
    kept = 0
    for sh in tmp.shapes(li).each():
        c = sh.box
        if old.interacting(db.Region(c.enlarged(sp - 1, sp - 1))).is_empty():
            draw_shape(top, via, c)
            kept += 1
    top.layout().delete_cell(tmp.cell_index())
    return kept


# -- clamp drains to the pad ------------------------------------------------------------------------
# The gate-grounded clamps' drains (one Via1 per drain strip and a minimum Metal2 strap, pin D) were
# reached from the pad only through the row router's tracks (~40 ohm). Each clamp gets a Via1 column
# on every drain strip, a Metal2..Metal5 plate over its drain strips (via arrays between the plates)
# and a Metal5 strap (vertical at the plate edge nearest the pad, horizontal at the pad's height)
# onto the pad's Metal5 square.

CLAMP_STRAP_W = 6000


def _L(m):
    from whittle.layout.layers import L
    return L[m]


def _clamp_plate(top, it, t: db.Trans, pad: db.Box):
    from whittle.layout.layers import L
    ly = top.layout()
    cell = it.prim.cell
    v1 = db.Region(cell.begin_shapes_rec(ly.layer(*L["Via1"]))).transformed(t)
    m1 = db.Region(cell.begin_shapes_rec(ly.layer(*L["Metal1"]))).transformed(t)
    m1.merge()
    strips = [s.bbox() for s in m1.interacting(v1).each()]
    if not strips:
        raise ValueError(f"esd: no drain strips found in {cell.name}")
    plate = box(min(b.left for b in strips), min(b.bottom for b in strips),
                max(b.right for b in strips), max(b.top for b in strips))
    dpin = [p.box.transformed(t) for p in it.prim.pins if p.net == "D"][0]
    # shapes already on the drain's net (the D strap and the row router's PAD stub / vertical)
    own = {"Metal2": _region(top, "Metal2").interacting(db.Region(dpin))}
    for lo, v, hi in zip(STACK[1:], VIAS[1:], STACK[2:]):
        cuts = _region(top, v).interacting(own[lo])
        own[hi] = _region(top, hi).interacting(cuts) if not cuts.is_empty() else db.Region()
    # keep the plate clear of foreign shapes on Metal2..Metal5 (shrink top, then bottom)
    for m in STACK[1:]:
        allow = own.get(m)
        while not _clear(top, m, plate, CLEAR, allow) and plate.height() > 2 * dpin.height():
            top_ok = _clear(top, m, box(plate.left, dpin.bottom, plate.right, plate.top), CLEAR, allow)
            if not top_ok:
                plate = box(plate.left, plate.bottom, plate.right, plate.top - 50)
            else:
                plate = box(plate.left, plate.bottom + 50, plate.right, plate.top)
        if not _clear(top, m, plate, CLEAR, allow):
            raise ValueError(f"esd: no room for the {cell.name} drain plate on {m}")
    for b in strips:
        _vias(top, "Via1", box(b.left, max(b.bottom, plate.bottom), b.right, min(b.top, plate.top)))
    # Metal3..Metal5: the plate keeps CLEAR from the row router's own PAD vertical beside the clamp
    # too (merged into the plate it would be wide metal next to its neighbour track, Mn.e)
    plates = {}
    for m in STACK[1:]:
        pl = plate
        if m != "Metal2":
            for o in own.get(m, db.Region()).each():
                ob = o.bbox()
                if ob.touches(pl) or not ob.enlarged(CLEAR, CLEAR).overlaps(pl):
                    continue
                if ob.left >= pl.right - CLEAR:
                    pl = box(pl.left, pl.bottom, min(pl.right, ob.left - CLEAR), pl.top)
                elif ob.right <= pl.left + CLEAR:
                    pl = box(max(pl.left, ob.right + CLEAR), pl.bottom, pl.right, pl.top)
        plates[m] = pl
        draw_shape(top, m, pl)
    for lo, v, hi in zip(STACK[1:], VIAS[1:], STACK[2:]):
        _vias(top, v, plates[lo] & plates[hi])
    plate = plates["Metal5"]
    # Metal5 strap to the pad square
    yc = pad.center().y
    w = min(CLAMP_STRAP_W, plate.width())
    xl = max(plate.left, min(plate.right, pad.center().x) - w)
    vert = box(xl, min(plate.bottom, yc - w // 2), xl + w, max(plate.top, yc + w // 2))
    horiz = box(min(xl, pad.left), yc - w // 2, max(xl + w, pad.right), yc + w // 2)
    pad_m5 = _region(top, "Metal5").interacting(db.Region(pad))
    for b in (vert, horiz):
        if not _clear(top, "Metal5", b, CLEAR, pad_m5 + db.Region(plate)):
            raise ValueError(f"esd: the {cell.name} Metal5 strap meets another Metal5 shape at {b}")
        draw_shape(top, "Metal5", b)
    # close notches / slots narrower than M5.b between the PAD Metal5 shapes (plates, straps)
    pr = _region(top, "Metal5").interacting(db.Region(pad))
    for f in ((pr.sized(300).sized(-300)) - pr).each():
        top.shapes(top.layout().layer(*_L("Metal5"))).insert(f)
