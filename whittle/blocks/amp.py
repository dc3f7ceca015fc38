"""The amplifier layout, generated from its Circuit (devices, nets, sizes, roles).

Floor plan (y up):
    VDD rail (Metal1, pins VDD)            ntap rows of the PMOS bridged up to it
    PMOS row (mirrored: taps up, gate bars down toward the channel)
    channel: one Metal3 track per net (nets with disjoint spans share a track); the bias resistor RB
             lies folded under the tracks; the cmim caps CF and CM sit above everything (Metal5/TM1)
    NMOS row (taps down, gate bars up toward the channel)
    VSS rail (Metal1, pin VSS)
Every device pin reaches the channel by one vertical stub: Metal4 from the PMOS row, Metal2 from
the NMOS row (the two never meet, so a top and a bottom stub may share an x); a stub lands with a
via on its net's track. Stub positions are chosen greedily against every shape already drawn
(per metal, with the kit spacing), so any netlist the designer hands over routes without edits.
Matched devices (input pairs, loads, mirrors) are placed side by side, mirror-symmetric about
their pair centre. Pins: INP, INN on Metal3 at the left edge, OUT on Metal2 at the bottom edge,
VDD/VSS on the rails.

draw(variant, circuit, gds_path, **faults): faults are planted-fault switches for the tests:
  short_out_vdd=True   OUT track tied to the VDD track (LVS must fail)
  open_net="X"         one stub of net X left without its via on the track (LVS must fail)
  missize="MON"        that device drawn at half its width (LVS must fail)
  spacing_cut=True     one Metal3 shape 0.10 um from a track (DRC M3.b must fire)"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from whittle.layout.cell import Primitive, add_pin, add_boundary, label_net, place
from whittle.layout.cell import draw as paint
from whittle.layout.layers import (CNT, box, new_layout, rule, snap, um2dbu, via_rules)
from whittle.layout.mos import (CNT_ENC_ACT, GATE_ENDCAP, M1_SPACE, NW_NTAP, NW_PACT, PSD_ACT, PSD_GATE,
                                TAP_H, _cuts, mos, tie_row)
from whittle.layout.cap import cmim
from whittle.layout.res import rppd, SEG_GAP
from whittle.layout.route import pad_size, via_stack, wire
from whittle.netlist.circuit import Circuit

PITCH = 600          # stub and track pitch: a 0.38 landing pad + 0.21 space, on the 5 nm grid
PAD = 380            # Metal2..4 landing pad of a single-cut stack (min area 0.144 um2)
STUB_W = PAD         # stub as wide as its pads: no notches
TRACK_W = PAD
GAP = 1000           # between device cells: room for a source escape stack and its stub
ESC = 450            # gate escape: stack centre below/above the gate bar edge
ZONE = 1100          # escape zone between a row edge and the track band
RAIL_W = 2000        # VDD / VSS rail width (Metal1)
RAIL_GAP = 400       # rail to the tie rows it does not own
MIN_SLOT = 3 * PITCH    # a cell narrower than this gets a wider slot: room for its G, D stubs
TIE_SPACE = 600
MAX_FINGER = 2500    # fold wide devices into fingers of at most this width (nm)

# placement order by role (left to right); matched groups are kept adjacent
NMOS_ORDER = ["bias_startup", "bias_nmirror", "bias_degenerated", "replica_m2", "replica_rf", "clamp_a",
              "booster_tail", "booster_pair", "main_tail", "main_pair", "booster_sink", "booster_rf",
              "rm_mirror", "stage2", "output_levelshift", "output"]
PMOS_ORDER = ["main_dc_resistor", "bias_pmirror", "replica_source", "rm_tail", "rm_pair", "booster_load",
              "main_load", "booster_gmb_limit", "booster_gmb", "stage2_source", "output_levelshift", "output"]


# --------------------------------------------------------------------------------------------
# devices
def narrow_mos(kind: str, w: float, l: float, ng: int = 1, name: str = None, ly=None) -> Primitive:
    """A MOS narrower than one contact (w/ng < 0.30 um): a dogbone Activ (0.30 square contact pads
    0.07 from the gate, as the kit's own PCell draws it). Same pins as mos.mos: D (Metal2 strap),
    G (Metal1 bar above), S (Metal1 bus below), B (tie row)."""
    wf = round(w * 1000 / ng)
    lg = um2dbu(l)
    cell = ly.create_cell(name)
    pins = []
    padw = 300
    gp = 70                                    # pad to gate (kit PCell)
    y0 = snap(wf / 2 - padw / 2, up=False)     # pad box y0 (<= 0), strip at 0..wf
    y1 = y0 + padw
    xs = [0]
    gates = []
    for i in range(ng):
        g = xs[-1] + padw + gp
        gates.append(g)
        xs.append(g + lg + gp)
    ax = xs[-1] + padw
    paint(cell, "Activ", box(0, 0, ax, wf))
    for x in xs:
        paint(cell, "Activ", box(x, y0, x + padw, y1))
        _cuts(cell, x, y0, x + padw, y1, CNT_ENC_ACT)
        paint(cell, "Metal1", box(x, y0, x + padw, y1))
    # gates and the contacted poly bar above
    g_bot = y1 + M1_SPACE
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
    v = via_rules("Via1")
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
    bus_top = min(y0, -GATE_ENDCAP) - M1_SPACE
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
    pr = Primitive(cell, c, pins, ly)
    _add_tie(pr, kind)
    return pr


def device_prim(d, ly, scale=1.0) -> Primitive:
    """The drawn MOS for Circuit device d: total width w*m over enough fingers that none is
    wider than MAX_FINGER (LVS compares W*m and L; ng is free)."""
    p = d.params
    m = p.get("m", 1)
    wtot = round(p["w"] * 1e9 * m * scale / 5) * 5          # nm
    lum = p["l"] * 1e6
    wf0 = round(p["w"] * 1e9 * scale / 5) * 5
    name = f"dev_{d.name}"
    if wf0 < 300:
        return narrow_mos(d.kind, wtot / 1000, lum, p.get("ng", 1) * m, name, ly)
    ng0 = max(p.get("ng", 1) * m, math.ceil(wtot / MAX_FINGER))
    ng = next((k for k in range(ng0, ng0 + 40) if wtot % (5 * k) == 0 and wtot // k >= 300), None)
    if ng is None:
        ng = next(k for k in range(ng0, 0, -1) if wtot % (5 * k) == 0)
    pr = mos(d.kind, wtot / 1000, lum, ng, name=name, ly=ly, labels=False, tap=False)
    _add_tie(pr, d.kind)
    return pr


def _add_tie(pr, kind):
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


# --------------------------------------------------------------------------------------------
# routing bookkeeping
class Obstacles:
    """Shapes per metal with their nets; a candidate is legal if it keeps min space to every
    shape of another net."""

    def __init__(self):
        self.shapes = {}

    def add(self, metal, b, net):
        self.shapes.setdefault(metal, []).append((b, net))

    def free(self, metal, b, net, space=None, own=None):
        sp = space if space is not None else (180 if metal == "Metal1" else 210)
        g = b.enlarged(sp, sp)
        for o, n in self.shapes.get(metal, []):
            if n == own or not g.overlaps(o):
                continue
            if n != net or not b.touches(o):   # same net: touch (merge) or keep the space
                return False
        return True


def _sq(x, y, s):
    return box(x - s // 2, y - s // 2, x - s // 2 + s, y - s // 2 + s)


def _pads(x, y, m_from, m_to):
    """The pad boxes a via_stack(x, y, m_from, m_to) lands, per metal."""
    from whittle.layout.layers import METALS, VIA_ABOVE
    a, b = METALS.index(m_from), METALS.index(m_to)
    lo, hi = min(a, b), max(a, b)
    out = {}
    for i in range(lo, hi + 1):
        m = METALS[i]
        below = VIA_ABOVE[METALS[i - 1]] if i > lo else None
        above = VIA_ABOVE[m] if i < hi else None
        s = pad_size(m, below, above)
        x0, y0 = snap(x - s / 2, up=False), snap(y - s / 2, up=False)
        out[m] = box(x0, y0, x0 + s, y0 + s)
    return out


class Stub:
    def __init__(self, net, x, y_pin, side, metal, m_pin, extra=None, key=""):
        self.net, self.x, self.y_pin, self.side, self.metal, self.m_pin = net, x, y_pin, side, metal, m_pin
        self.extra = extra or []    # (metal, box) drawn with the stub (escape strips)
        self.key = key


# --------------------------------------------------------------------------------------------
def _rows(circuit):
    """(nmos devices, pmos devices) in placement order by role; unknown roles go to the end.
    Matched quads (composite-cascode pairs / loads: roles *pair, *load with 4 devices) are placed
    mirror-symmetric T B | B T so both halves see the same surroundings."""
    def order(kind, roles):
        devs = [d for d in circuit.devices if d.kind == kind]
        rank = {r: i for i, r in enumerate(roles)}
        return sorted(devs, key=lambda d: rank.get(d.role, len(roles)))

    def symmetric(devs):
        out, i = [], 0
        while i < len(devs):
            j = i
            while j < len(devs) and devs[j].role == devs[i].role:
                j += 1
            grp = devs[i:j]
            if len(grp) == 4 and grp[0].role.endswith(("pair", "load")):
                grp = [grp[1], grp[0], grp[2], grp[3]]
            out += grp
            i = j
        return out
    return symmetric(order("nmos", NMOS_ORDER)), symmetric(order("pmos", PMOS_ORDER))


def _grid(x0, x1, step=100):
    """Candidate x positions in [x0, x1], nearest the centre first."""
    if x1 < x0:
        x0 = x1 = (x0 + x1) // 2
    c = snap((x0 + x1) / 2)
    xs = {c}
    k = 1
    while c - k * step >= x0 or c + k * step <= x1:
        for x in (c - k * step, c + k * step):
            if x0 <= x <= x1:
                xs.add(x)
        k += 1
    return sorted(xs, key=lambda v: abs(v - c))


class Router:
    def __init__(self, ly, top, yb0, yb1):
        self.ly, self.top, self.yb0, self.yb1 = ly, top, yb0, yb1
        self.obs = Obstacles()
        self.stubs = []

    def stub(self, net, side, m_pin, y_pin, cand, extra_fn=None, key="", metal=None, own=None):
        """Claim a vertical stub at the first free x in cand: pads of the stack at the pin, the
        stub over the whole band (it is trimmed to its track later), and any escape shapes."""
        metal = metal or ("Metal2" if side == "bot" else "Metal4")
        y_far = self.yb1 if side == "bot" else self.yb0
        for x in cand:
            extra = extra_fn(x) if extra_fn else []
            pads = _pads(x, y_pin, m_pin, metal)
            sb = box(x - PAD // 2, min(y_pin, y_far) - PAD // 2, x + PAD // 2, max(y_pin, y_far) + PAD // 2)
            checks = list(pads.items()) + [(metal, sb)] + extra
            if all(self.obs.free(m, b, net, own=own) for m, b in checks):
                for m, b in checks:
                    self.obs.add(m, b, net)
                s = Stub(net, x, y_pin, side, metal, m_pin, extra, key)
                self.stubs.append(s)
                return s
        import os
        if os.environ.get("AMP_DEBUG"):
            for x in cand[:3]:
                extra = extra_fn(x) if extra_fn else []
                pads = _pads(x, y_pin, m_pin, metal)
                sb = box(x - PAD // 2, min(y_pin, y_far) - PAD // 2, x + PAD // 2, max(y_pin, y_far) + PAD // 2)
                for m, b in list(pads.items()) + [(metal, sb)] + extra:
                    g = b.enlarged(210, 210)
                    print(x, m, b, [(o, n) for o, n in self.obs.shapes.get(m, []) if n != net and g.overlaps(o)][:3])
        raise RuntimeError(f"amp layout: no legal stub position for {key} (net {net})")


def _layout(circuit, band_tracks, faults, rb_min_seg):
    ly = new_layout()
    top = ly.create_cell("amp")
    nm, pm = _rows(circuit)
    miss = faults.get("missize")
    prims = {d.name: device_prim(d, ly, 0.5 if d.name == miss else 1.0) for d in nm + pm}
    placed = {}
    # ---- NMOS row: tie rows aligned with their bottom at y = 0
    x, n_top = 0, 0
    for d in nm:
        pr = prims[d.name]
        bb = pr.cell.bbox()
        dx, dy = x - bb.left, -pr.pin("B").box.bottom
        slot = bb.moved(dx, dy)
        slot = db.Box(slot.left, slot.bottom, max(slot.right, slot.left + MIN_SLOT), slot.top)
        placed[d.name] = (place(top, pr, dx, dy), "bot", d, slot)
        x = slot.right + GAP
        n_top = max(n_top, bb.top + dy)
    n_right = x - GAP
    band_h = band_tracks * PITCH
    yb0 = n_top + ZONE
    yb1 = yb0 + band_h
    p_bot = yb1 + ZONE
    # ---- PMOS row mirrored (y -> -y), channel-side edges aligned at p_bot
    x = 0
    for d in pm:
        pr = prims[d.name]
        bb = pr.cell.bbox()
        dx, dy = x - bb.left, p_bot + bb.top
        slot = db.Box(dx + bb.left, dy - bb.top, max(dx + bb.right, dx + bb.left + MIN_SLOT), dy - bb.bottom)
        placed[d.name] = (place(top, pr, dx, dy, mirror=True), "top", d, slot)
        x = slot.right + GAP
    p_right = x - GAP
    # one NWell over each run of neighbouring VDD-body PMOS (NW.b between separate wells)
    run = []
    nwl = ly.layer(31, 0)
    for d in pm + [None]:
        if d is not None and d.nodes[3] == "VDD":
            run.append(d.name)
            continue
        if len(run) > 1:
            reg = db.Region()
            for nmn in run:
                reg += db.Region(top.begin_shapes_rec(nwl)) & db.Region(placed[nmn][3])
            top.shapes(nwl).insert(reg.bbox())
        run = []

    R = Router(ly, top, yb0, yb1)
    obs = R.obs
    rail = {"bot": "VSS", "top": "VDD"}
    for name, (pins, side, d, bb) in placed.items():
        nets = dict(zip(("D", "G", "S", "B"), d.nodes))
        for t, p in pins.items():
            obs.add(p.metal, p.box, nets[t])
        obs.add("Metal1", bb, f"cell:{name}")
    bridges = []
    # gates: escape strip from the bar to a stack in the zone next to the band
    for name, (pins, side, d, bb) in placed.items():
        g = pins["G"].box
        yc = n_top + ESC if side == "bot" else p_bot - ESC
        y_from = g.top if side == "bot" else g.bottom
        net = d.nodes[1]
        cell_key = f"cell:{name}"
        obs.shapes["Metal1"] = [(b, n) for b, n in obs.shapes["Metal1"] if n != cell_key]

        def g_extra(xx, y_from=y_from, yc=yc, g=g):
            out = [("Metal1", box(xx - 150, min(y_from, yc), xx + 150, max(y_from, yc)))]
            if not (g.left + 150 <= xx <= g.right - 150):
                out.append(("Metal1", box(min(g.left, xx - 150), g.bottom, max(g.right, xx + 150), g.top)))
            return out
        cand = sorted(_grid(bb.left + 150, bb.right - 150))
        R.stub(net, side, "Metal1", yc, cand, g_extra, f"{name}.G")
        obs.add("Metal1", bb, cell_key)
    # drains: stack on the Metal2 strap
    for name, (pins, side, d, bb) in placed.items():
        dp = pins["D"].box

        def d_extra(xx, dp=dp):
            if dp.left + 190 <= xx <= dp.right - 190:
                return []
            return [("Metal2", box(min(dp.left, xx - 190), dp.bottom, max(dp.right, xx + 190), dp.top))]
        cand = _grid(dp.left + 190, dp.right - 190)
        cand += [xx for xx in _grid(bb.left + 190, bb.right - 190) if xx not in cand]
        R.stub(d.nodes[0], side, "Metal2", dp.center().y, cand, d_extra, f"{name}.D", own=f"cell:{name}")
    # sources: S == B is bridged to the tie; a body on the row rail is bridged to the rail
    for name, (pins, side, d, bb) in placed.items():
        dn, gn, sn, bn = d.nodes
        s, b = pins["S"].box, pins["B"].box
        if sn == bn:
            bridges.append(box(s.left, min(s.bottom, b.bottom), s.right, max(s.top, b.top)))
        if bn != rail[side] and sn != bn:
            raise ValueError(f"{name}: body {bn} is neither its source nor the row rail")
        if sn == rail[side] and bn == rail[side]:
            continue
        ys = s.center().y
        xe = bb.right + 400

        def s_extra(xx, s=s, ys=ys):
            return [("Metal1", box(s.right - 10, ys - 150, xx + 150, ys + 150))]
        R.stub(sn, side, "Metal1", ys, [xe, xe + 100, xe + 200], s_extra, f"{name}.S", own=f"cell:{name}")
    # ---- rails (Metal1), stubs from them down/up to the band on Metal4
    ties_n = [pins["B"].box for pins, side, d, bb in placed.values() if side == "bot"]
    ties_p = [pins["B"].box for pins, side, d, bb in placed.values() if side == "top"]
    vss_top = min(t.bottom for t in ties_n) - RAIL_GAP
    vdd_bot = max(t.top for t in ties_p) + RAIL_GAP
    routed = {s.net for s in R.stubs}
    x_left = -1500
    stub_right = max(s.x for s in R.stubs)
    # ---- RB: the folded poly resistor under the band, its terminals at the right end
    rbs = [d for d in circuit.devices if d.kind == "rppd"]
    res_info = []
    y_cursor = yb0 + 300
    x_r = max(n_right, p_right, stub_right) + 1200
    for d in rbs:
        wd = d.params["w"] * 1e6
        ltot = round(d.params["l"] * 1e9)
        rpitch = um2dbu(wd) + SEG_GAP
        n = max(rb_min_seg, 2)
        n += n % 2
        base = snap(ltot / n)
        lens = [base] * (n - 1) + [ltot - base * (n - 1)]
        segs = []
        for i, lseg in enumerate(lens):
            pr = rppd(wd, lseg / 1000, 1, tie=False, name=f"{d.name}_seg{i}", ly=ly)
            a = pr.pin("A").box         # (0,-410;500,-150): after rot 90, x in [150, 410]
            yy = y_cursor + i * rpitch
            segs.append(place(top, pr, x_r - a.top - (a.top - a.bottom), yy, rot=1))
        # joints: seg i to i+1 at B (left) for even i, at A (right) for odd i
        for i in range(n - 1):
            t = "B" if i % 2 == 0 else "A"
            paint(top, "Metal1", segs[i][t].box + segs[i + 1][t].box)
        res_info.append((d, segs, d.nodes[0], d.nodes[1]))
        y_cursor += n * rpitch + 600
    rb_top = y_cursor
    # RB terminals: Metal2 verticals at the right end (no other Metal2 there)
    rb_stubs = []
    for d, segs, na, nb in res_info:
        a, b = segs[0]["A"].box, segs[-1]["A"].box
        xa = a.right + 400
        xb = xa + PITCH
        for k, (net, pb, xx) in enumerate(((na, a, xa), (nb, b, xb))):
            paint(top, "Metal1", box(pb.left, pb.bottom, xx + 150, pb.top))
            rb_stubs.append(Stub(net, xx, pb.center().y, "rb", "Metal2", "Metal1", [], f"{d.name}.{k}"))
    x_right_res = max([s.x for s in rb_stubs] + [x_r]) + 1000
    # rail stubs
    for net, side, yr in (("VSS", "bot", vss_top - RAIL_W // 2), ("VDD", "top", vdd_bot + RAIL_W // 2)):
        if net in routed or net in {n for _, _, na, nb in res_info for n in (na, nb)}:
            R.stub(net, side, "Metal1", yr, _grid(0, stub_right, 100), None, f"rail.{net}", metal="Metal4")
    # ---- caps over the band: bottom plate (Metal5) = second node, top plate (TopMetal1) = first
    caps = [d for d in circuit.devices if d.kind == "cmim"]
    cap_plan = []
    cx = 1500
    def m4_col_free(xx, net):
        sb = box(xx - PAD // 2, yb0 - 400, xx + PAD // 2, yb1 + 400)
        return obs.free("Metal4", sb, net)
    for d in sorted(caps, key=lambda c: -c.params["w"]):
        wd, ld = um2dbu(d.params["w"] * 1e6), um2dbu(d.params["l"] * 1e6)
        pn, mn = d.nodes
        while True:
            xp = cx + 1210                   # TopVia1 stack left of the plate
            mim_l = xp + 1230
            if m4_col_free(xp, pn):
                xm = next((xx for xx in _grid(mim_l + 600, mim_l + wd - 600, 100) if m4_col_free(xx, mn)), None)
                if xm is not None:
                    break
            cx += 100
            if cx > x_right_res:
                raise RuntimeError(f"amp layout: no place for {d.name}")
        for xx, net in ((xp, pn), (xm, mn)):
            obs.add("Metal4", box(xx - PAD // 2, yb0 - 400, xx + PAD // 2, yb1 + 400), net)
        cap_plan.append((d, mim_l, wd, ld, xp, xm))
        cx = mim_l + wd + 1640 + 100
    # ---- tracks: left-edge packing of the nets' x spans
    spans = {}
    def span(net, xx):
        a, b = spans.get(net, (xx, xx))
        spans[net] = (min(a, xx), max(b, xx))
    for s in R.stubs + rb_stubs:
        span(s.net, s.x)
    for d, mim_l, wd, ld, xp, xm in cap_plan:
        span(d.nodes[0], xp)
        span(d.nodes[1], xm)
    for p in ("INP", "INN"):
        span(p, x_left)
    right_edge = max(x_right_res, cx)
    span("OUT", right_edge)
    if faults.get("short_out_vdd"):
        span("VDD", right_edge)
    spans = {k: (a - PAD // 2, b + PAD // 2) for k, (a, b) in spans.items()}
    tidx = _pack_tracks(spans)
    used = max(tidx.values()) + 1
    return dict(ly=ly, top=top, R=R, placed=placed, bridges=bridges, rails=(vss_top, vdd_bot), spans=spans,
                tidx=tidx, used=used, rb_stubs=rb_stubs, cap_plan=cap_plan, x_left=x_left,
                right_edge=right_edge, yb0=yb0, yb1=yb1, rb_top=rb_top, band_tracks=band_tracks)


def _pack_tracks(spans):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: track index}. The track order keeps
    the nets' first appearance left to right; nets with disjoint spans share a track."""
    ends, out = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        for i, e in enumerate(ends):
            if e + 210 <= x0:
                ends[i] = x1
                out[net] = i
                break
        else:
            ends.append(x1)
            out[net] = len(ends) - 1
    return out


def _render(st, faults):
    top, R = st["top"], st["R"]
    yb0 = st["yb0"]
    ty = {net: yb0 + PITCH // 2 + i * PITCH for net, i in st["tidx"].items()}
    vss_top, vdd_bot = st["rails"]
    for b in st["bridges"]:
        paint(top, "Metal1", b)
    for name, (pins, side, d, bb) in st["placed"].items():
        b = pins["B"].box
        if side == "bot" and d.nodes[3] == "VSS":
            paint(top, "Metal1", box(b.left, vss_top - 10, b.right, b.top))
        if side == "top" and d.nodes[3] == "VDD":
            paint(top, "Metal1", box(b.left, b.bottom, b.right, vdd_bot + 10))
    opened = faults.get("open_net")
    for s in R.stubs + st["rb_stubs"]:
        for m, b in s.extra:
            paint(top, m, b)
        via_stack(top, s.x, s.y_pin, s.m_pin, s.metal)
        yt = ty[s.net]
        wire(top, s.metal, [(s.x, s.y_pin), (s.x, yt)], STUB_W)
        if opened == s.net:
            opened = None          # this one stub floats above its track: the net is cut
            continue
        via_stack(top, s.x, yt, s.metal, "Metal3")
    for net, (x0, x1) in st["spans"].items():
        wire(top, "Metal3", [(x0 + PAD // 2, ty[net]), (x1 - PAD // 2, ty[net])], TRACK_W)
    # caps
    for d, mim_l, wd, ld, xp, xm in st["cap_plan"]:
        pn, mn = d.nodes
        yc = min(max(ty[mn], yb0 + ld // 2), st["yb1"] - ld // 2) if ld < st["yb1"] - yb0 else (yb0 + st["yb1"]) // 2
        yc = min(max(yc, ty[mn] - ld // 2 + 700), ty[mn] + ld // 2 - 700)
        y0 = snap(yc - ld / 2, up=False)
        pr = cmim(d.params["w"] * 1e6, d.params["l"] * 1e6, name=f"cap_{d.name}", ly=st["ly"], labels=False)
        place(top, pr, mim_l, y0)
        via_stack(top, xm, ty[mn], "Metal3", "Metal5")
        via_stack(top, xp, ty[pn], "Metal3", "TopMetal1")
        bar = box(xp - 820, min(y0, ty[pn] - 820), mim_l + 10, max(y0 + ld, ty[pn] + 820))
        paint(top, "TopMetal1", bar)
    # rails across the whole block
    x0, x1 = st["x_left"], st["right_edge"]
    vss = box(x0, vss_top - RAIL_W, x1, vss_top)
    vdd = box(x0, vdd_bot, x1, vdd_bot + RAIL_W)
    paint(top, "Metal1", vss)
    paint(top, "Metal1", vdd)
    label_net(top, "VSS", "Metal1", box(x0, vss.bottom, x0 + 1000, vss.top))
    label_net(top, "VDD", "Metal1", box(x0, vdd.bottom, x0 + 1000, vdd.top))
    for p, x in (("INP", x0), ("INN", x0), ("OUT", x1 - 1000)):
        label_net(top, p, "Metal3", box(x, ty[p] - TRACK_W // 2, x + 1000, ty[p] + TRACK_W // 2))
    if faults.get("short_out_vdd"):
        xs = x1 - 1500
        via_stack(top, xs, ty["OUT"], "Metal3", "Metal4")
        via_stack(top, xs, ty["VDD"], "Metal3", "Metal4")
        wire(top, "Metal4", [(xs, ty["OUT"]), (xs, ty["VDD"])], PAD)
    if faults.get("spacing_cut"):
        y = ty["INP"] + TRACK_W // 2 + 100     # 0.10 um from the INP track: below M3.b (0.21)
        paint(top, "Metal3", box(x0, y, x0 + 2000, y + 200))
    add_boundary(top)


def draw(variant, circuit: Circuit, gds_path, **faults) -> Path:
    """Write the amplifier layout of `circuit` to gds_path (top cell 'amp'); see the module doc."""
    faults = dict(faults)
    rb = [d for d in circuit.devices if d.kind == "rppd"]
    tracks = len(circuit.nets())
    seg = 2
    st = None
    for _ in range(6):
        st = _layout(circuit, tracks, faults, seg)
        width = st["right_edge"] - st["x_left"]
        # the resistor must fit under the band: fold it more if it is longer than the rows
        need_seg = seg
        for d in rb:
            need_seg = max(need_seg, math.ceil(d.params["l"] * 1e9 / max(width - 6000, 5000)))
        need_seg += need_seg % 2
        rb_h = sum(need_seg * (um2dbu(d.params["w"] * 1e6) + SEG_GAP) + 600 for d in rb) + 600
        want = max(st["used"], math.ceil(rb_h / PITCH))
        if want == tracks and need_seg == seg:
            break
        tracks, seg = want, need_seg
    _render(st, faults)
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_this_cell(st["top"].cell_index())
    st["ly"].write(str(gds_path), opt)
    return gds_path


# --------------------------------------------------------------------------------------------
def peer_area_um2(circuit: Circuit) -> float:
    """Sum of the bounding boxes of the kit's SG13_dev PCells for the same devices (m times each):
    the area peer of this layout (no routing, no ties, no rails in the peer)."""
    from whittle.layout.area_table import kit_areas, peers
    reqs = peers(circuit)
    devs = [d for d in circuit.devices if d.kind in ("nmos", "pmos", "cmim", "rppd", "dantenna", "dpantenna")]
    sizes = kit_areas(reqs)
    return sum(w * h * d.params.get("m", 1) for d, (w, h) in zip(devs, sizes))


def record(variant, outdir) -> float:
    """Record the amp's boundary area as spec row amp_area and its kit-PCell peer area in
    build/<v>/signoff.json (after `gds`). Returns the area (um2)."""
    from whittle.blocks.build import boundary_area_um2
    from whittle.netlist.amp import build_amp
    from whittle.signoff.check import check
    from whittle.signoff.report import set_block
    area = boundary_area_um2(Path(outdir) / "amp.gds", "amp")
    set_block(variant, "amp", peer_area_um2=round(peer_area_um2(build_amp(variant)), 1))
    check(variant, "amp", "schematic", [("amp_area", "typ", area)], replace_view=False)
    return area
