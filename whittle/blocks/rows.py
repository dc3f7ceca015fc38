"""Two-row placer and channel router for small flat blocks (mux, ESD cell).

Floor plan (y up):   ntap tie row (VDD) + pmos row (one NWell)          <- "p" row
                     routing channel: Metal4 tracks, one per net (left-edge packed lanes)
                     nmos row + ptap tie row (VSS)                       <- "n" row
Items are placed in columns (each row of a column left to right). Each net of an item gets a
vertical Metal3 wire right of the item (a column of one nmos + one pmos shares one vertical per
net, e.g. an inverter's A and Y; otherwise the p row's verticals keep a pitch from the n row's),
reached from every pin of that net by a Metal2 stub at the pin's height (Via1 on Metal1 pins);
the vertical runs into the channel and drops a Via3 on its net's track. Stubs are Metal2 and
verticals Metal3, so neither can touch a device's own Metal1 or the other pins' wiring; what the
placer has to keep is that stubs of different nets of one item are >= STUB_SEP apart in y
(checked; true for whittle.layout.mos devices and the ESD diode blocks).
Sources tied to the row's rail (nmos S = VSS, pmos S = VDD) are jumpered to the tie row on Metal1.
A rail that also has routed pins (e.g. a tied-off clamp's gate) gets one vertical at the row end
dropping from the tie row to its track."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from whittle.layout.cell import Pin, Primitive, draw, label_net, place
from whittle.layout.layers import box, rule, snap, via_rules
from whittle.layout.mos import NW_NTAP, NW_PACT, TAP_H, tie_row
from whittle.layout.route import via_stack

WV = 380            # vertical (Metal3) and track (Metal4) width: the Via2/Via3 landing pad side
PITCH = 600         # vertical / track pitch: WV + Mn.b (0.21) with margin
STUB_H = 290        # Metal2 stub: Via1 + 2 x V1.c1
STUB_SEP = STUB_H + 210
GAP0 = 350          # item right edge to its first vertical centre
COL_GAP = 450       # last vertical centre to the next column's items
TIE_Y = -980        # tie row bottom, in the mos primitives' frame (their S bus is -500..-200)
TIE_TOP = TIE_Y + TAP_H
GRID_STEP = 5
OTHER_CLEAR = 1200  # non-MOS items keep this from the tie row (pSD / EXTBlock / NWell spacings)


@dataclass
class Item:
    """One primitive to place: nets maps its pin names to block nets (pins left out or None are
    not routed), jumper lists pins tied to the row rail on Metal1 (MOS sources); non-MOS items
    (mos=False) are lifted OTHER_CLEAR above the tie row; extra_pins are routed like pins."""
    prim: Primitive
    nets: dict
    jumper: tuple = ()
    mos: bool = True
    extra_pins: list = field(default_factory=list)   # Pins in the prim's frame (e.g. a guard ring)


class RowBlock:
    def __init__(self, top: db.Cell, rails=("VSS", "VDD")):
        self.top = top
        self.ly = top.layout()
        self.columns: list = []          # [(n items, p items)]
        self.rail_n, self.rail_p = rails
        self.pin_labels: dict = {}       # net -> (metal, box) where its block pin label goes

    def column(self, n_items=None, p_items=None):
        """A column: items of the n row and of the p row, each row placed left to right. A column
        of one n and one p item shares one vertical per net between them (e.g. an inverter's
        input and output); otherwise every item gets its own verticals, the p row's kept clear
        of the n row's."""
        as_list = lambda v: [] if v is None else (list(v) if isinstance(v, (list, tuple)) else [v])
        self.columns.append((as_list(n_items), as_list(p_items)))

    @staticmethod
    def _nets(it: Item) -> list:
        """Distinct routed nets of an item, in pin order (primitive pins, then extra pins)."""
        out = []
        for p in it.prim.pins + it.extra_pins:
            net = it.nets.get(p.net)
            if net is not None and p.net not in it.jumper and net not in out:
                out.append(net)
        return out

    @staticmethod
    def _dy(it: Item) -> int:
        return 0 if it.mos else max(0, TIE_TOP + OTHER_CLEAR - it.prim.cell.bbox().bottom)

    # -- placement ----------------------------------------------------------------------------
    def _plan(self):
        """x of every item and of every vertical: [(row, item, x_left, {net: x_vertical})]."""
        plan, x = [], 0
        for n_list, p_list in self.columns:
            if len(n_list) == 1 and len(p_list) == 1:
                n_it, p_it = n_list[0], p_list[0]
                right = x + max(n_it.prim.cell.bbox().width(), p_it.prim.cell.bbox().width())
                slots, xv = {}, right + GAP0
                for net in self._nets(n_it) + self._nets(p_it):
                    if net not in slots:
                        slots[net] = xv
                        xv += PITCH
                plan.append(("n", n_it, x, {k: slots[k] for k in self._nets(n_it)}))
                plan.append(("p", p_it, x, {k: slots[k] for k in self._nets(p_it)}))
                x = xv - PITCH + COL_GAP
                continue
            ends, taken = [x], []
            for row, items in (("n", n_list), ("p", p_list)):
                xr = x
                for it in items:
                    xv = xr + it.prim.cell.bbox().width() + GAP0
                    slots = {}
                    for net in self._nets(it):
                        while any(abs(xv - t) < PITCH for t in taken if row == "p"):
                            xv += GRID_STEP
                        slots[net] = xv
                        xv += PITCH
                    if row == "n":
                        taken += list(slots.values())
                    plan.append((row, it, xr, slots))
                    xr = xv - PITCH + COL_GAP if slots else xr + it.prim.cell.bbox().width() + COL_GAP
                ends.append(xr)
            x = max(ends)
        self.x_end = x
        return plan

    def _place_item(self, it: Item, x: int, y_row: int) -> list:
        """Place it with its bbox left at x; returns the placed pins to route (block nets)."""
        bb = it.prim.cell.bbox()
        ox, oy = x - bb.left, y_row + self._dy(it)
        pins = place(self.top, it.prim, ox, oy)
        t = db.Trans(ox, oy)
        routed = []
        for p in list(pins.values()) + [q.moved(t) for q in it.extra_pins]:
            net = it.nets.get(p.net)
            if net is None:
                continue
            if p.net in it.jumper:
                self._jumper(p, y_row)
                continue
            routed.append(Pin(net, p.metal, p.box))
        for a in routed:
            for b in routed:
                if a.net < b.net and abs(a.box.center().y - b.box.center().y) < STUB_SEP:
                    raise ValueError(f"{it.prim.cell.name}: stubs of {a.net} and {b.net} would touch")
        return routed

    def _jumper(self, p: Pin, y_row: int):
        draw(self.top, "Metal1", box(p.box.left, y_row + TIE_TOP - 10, p.box.right, p.box.bottom + 10))

    def _stub(self, p: Pin, xv: int) -> int:
        """Metal2 from pin p to the vertical at xv; returns the stub's y."""
        b = p.box
        yc = snap(b.center().y, up=False)
        h = STUB_H // 2
        if p.metal == "Metal1":
            v = via_rules("Via1")["size"]
            vx = b.right - v // 2 - rule("V1_c1") - 5
            vx = max(vx, b.left + v // 2 + rule("V1_c1"))
            draw(self.top, "Via1", box(vx - v // 2, yc - v // 2, vx + v // 2, yc + v // 2))
            x0 = vx - v // 2 - rule("V1_c1")
        elif p.metal == "Metal2":
            x0 = b.right - 10
        else:
            raise ValueError(f"pin {p.net} on {p.metal}: stubs start on Metal1/Metal2")
        v2 = via_rules("Via2")["size"]
        draw(self.top, "Metal2", box(x0, yc - h, xv + v2 // 2 + rule("Vn_c1"), yc + h))
        draw(self.top, "Via2", box(xv - v2 // 2, yc - v2 // 2, xv + v2 // 2, yc + v2 // 2))
        return yc

    def route(self, y_n: int = 0, lane_first=()):
        """Place both rows, route every net through the channel. Returns the channel (y0, y1)."""
        top = self.top
        plan = self._plan()
        n_plan = [e for e in plan if e[0] == "n"]
        p_plan = [e for e in plan if e[0] == "p"]
        nmos_top = max([it.prim.cell.bbox().top + self._dy(it) for _, it, _, _ in n_plan] + [0]) + y_n
        verts = []   # (net, x, y)
        for _, it, x0, slots in n_plan:
            for p in self._place_item(it, x0, y_n):
                verts.append((p.net, slots[p.net], self._stub(p, slots[p.net])))
        # rail columns at the end, for rails that also have routed pins
        x_end = self.x_end - COL_GAP + PITCH    # one pitch after the last column's verticals
        rails = []
        all_nets = {n for _, _, _, sl in plan for n in sl}
        for rail, row in ((self.rail_n, "n"), (self.rail_p, "p")):
            if rail in all_nets:
                rails.append((rail, row, x_end))
                x_end += PITCH
        self.row_x1 = x_end + 200
        # lanes: left-edge packing of net spans
        spans = {}
        for _, _, _, sl in plan:
            for n, xv in sl.items():
                spans.setdefault(n, []).append(xv)
        for rail, row, xr in rails:
            spans[rail].append(xr)
        seg = {}
        for n, xs in spans.items():
            a, b = min(xs) - WV // 2, max(xs) + WV // 2
            seg[n] = (a, max(b, a + 1000))
        order = sorted(seg, key=lambda n: (n not in lane_first, seg[n][0]))
        lanes, lane_of = [], {}
        for n in order:
            a, b = seg[n]
            for i, r in enumerate(lanes):
                if n not in lane_first and a >= r + PITCH:
                    lanes[i] = b
                    lane_of[n] = i
                    break
            else:
                lanes.append(b)
                lane_of[n] = len(lanes) - 1
        y_ch0 = snap(nmos_top + 700)
        lane_y = {n: y_ch0 + WV // 2 + i * PITCH for n, i in lane_of.items()}
        y_ch1 = y_ch0 + len(lanes) * PITCH
        self.lane_y = lane_y
        for n, (a, b) in seg.items():
            y = lane_y[n]
            tb = box(a, y - WV // 2, b, y + WV // 2)
            draw(top, "Metal4", tb)
            self.pin_labels[n] = ("Metal4", tb)
        # p row: its lowest shapes (tie row bottom, NWell) clear the channel
        p_items = [it for _, it, _, _ in p_plan]
        low = min([TIE_Y - NW_NTAP] + [it.prim.cell.bbox().bottom + self._dy(it) for it in p_items])
        y_p = snap(y_ch1 + 700 - low)
        for _, it, x0, slots in p_plan:
            for p in self._place_item(it, x0, y_p):
                verts.append((p.net, slots[p.net], self._stub(p, slots[p.net])))
        # one Metal3 vertical per (net, x) over all its stubs and its lane, one Via3 on the lane
        v3 = via_rules("Via3")["size"]
        cols = {}
        for net, xv, y in verts:
            cols.setdefault((net, xv), []).append(y)
        for (net, xv), ys in cols.items():
            yl = lane_y[net]
            lo, hi = min(ys + [yl]), max(ys + [yl])
            draw(top, "Metal3", box(xv - WV // 2, lo - WV // 2, xv + WV // 2, hi + WV // 2))
            draw(top, "Via3", box(xv - v3 // 2, yl - v3 // 2, xv + v3 // 2, yl + v3 // 2))
        # tie rows, the p row's NWell, rail columns
        x1 = self.row_x1
        pins: list = []
        tn = tie_row(top, pins, "ptap", 0, x1, y_n + TIE_Y, self.rail_n, label=False)
        self.pin_labels[self.rail_n] = ("Metal1", tn.box)
        tp = None
        if p_items:
            tp = tie_row(top, pins, "ntap", 0, x1, y_p + TIE_Y, self.rail_p, label=False)
            self.pin_labels[self.rail_p] = ("Metal1", tp.box)
            top_p = max(it.prim.cell.bbox().top + self._dy(it) for it in p_items) + y_p
            draw(top, "NWell", box(-NW_PACT, y_p + TIE_Y - NW_NTAP, x1 + NW_NTAP, top_p + NW_PACT))
        for rail, row, xr in rails:
            tb = tn.box if row == "n" else tp.box
            yc = tb.center().y
            via_stack(top, xr, yc, "Metal1", "Metal3")
            yl = lane_y[rail]
            lo, hi = min(yc, yl), max(yc, yl)
            draw(top, "Metal3", box(xr - WV // 2, lo - WV // 2, xr + WV // 2, hi + WV // 2))
            draw(top, "Via3", box(xr - v3 // 2, yl - v3 // 2, xr + v3 // 2, yl + v3 // 2))
        self.y_p = y_p
        return y_ch0, y_ch1

    def label_pins(self, nets):
        for n in nets:
            m, b = self.pin_labels[n]
            label_net(self.top, n, m, b)


def flatten(circuit, prefix: str = "", nets: dict | None = None) -> list:
    """[(path, kind, nodes, params)] of every primitive device, sub-circuits expanded; internal
    nets of an instance are named <instance>/<net>."""
    nets = nets or {p: p for p in circuit.pins}
    out = []
    for d in circuit.devices:
        nodes = tuple(nets.get(n, f"{prefix}{n}") for n in d.nodes)
        if d.kind == "sub":
            sub_nets = dict(zip(d.sub.pins, nodes))
            out += flatten(d.sub, f"{prefix}{d.name}/", sub_nets)
        else:
            out.append((prefix + d.name, d.kind, nodes, dict(d.params)))
    return out


def write_top(top: db.Cell, gds_path) -> Path:
    """Write only `top` (the primitives were flattened into it) to gds_path."""
    ly = top.layout()
    opt = db.SaveLayoutOptions()
    opt.select_this_cell(top.cell_index())
    opt.format = "GDS2"
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_path), opt)
    return gds_path
