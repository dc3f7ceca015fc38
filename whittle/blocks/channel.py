"""Layout of the output channel (whittle.netlist.channel): the mux, amplifier and ESD cells drawn by
their own generators, kept as subcells named mux / amp / esd (deep LVS compares each against its
.subckt), placed and wired in klayout.db.

Floor plans (x right, y up); `floor_plan` takes the one with the smaller estimated bbox:

  column                                         shelf (wide mux)
    IN*/SEL* Metal5 pins on the top edge            IN*/SEL* Metal5 pins on the top edge
    VDD bus (M1) + TopMetal2 CORE return            VSS top bus (M1)
    [ mux        ]  gap  [     ]                    [ mux, mirrored: VDD rail down        ]
    (SRC M5 run)         [ amp ]                    VDD mid bus (M1), SRC M5 run, TM2 CORE return
    [ esd (PAD)  ]       [     ]                    [ esd (PAD) ]  gap  [ amp ]
    VSS bus (M1)                                    VSS bus (M1), joined to the top bus at the right

Supplies: every block's VDD/VSS rail pin is extended on Metal1 beside the block (esd and amp:
left, mux: right) and taken by a Metal1 strap to its bus; straps of different nets never share
a span.
SRC: mux OUT (Metal4 track) -> Metal5 down to the run -> gap -> Metal4 riser -> the amp INP's
metal -> INP (the last run as wide as the pin: the amp's tracks may sit at min pitch).
CORE: amp OUT escapes out of the amp on its own metal -> via stack to TopMetal2 -> return to the
gap -> drop to Metal3 beside INN (on the side away from INP) -> INN; from the drop, Metal5 into
esd CORE.
Signal shapes are checked against the blocks' shapes on the same metal (`Router.check`): a route
that would short a block raises instead of being drawn. PAD is the esd's TopMetal2 pad, labelled
again at the channel level.

draw(variant, circuit, gds_path, **faults): fault switches for the tests:
  open_net="SRC" | "CORE"   leave that route out (LVS must fail)"""
from __future__ import annotations

import importlib
import tempfile
from pathlib import Path

import klayout.db as db

from whittle.layout.cell import Pin, add_boundary, label_net
from whittle.layout.layers import L, METALS, PIN_DT, TEXT_DT, box, metal, min_space, new_layout, snap
from whittle.layout.route import pad_size, via_stack, wire

BLOCKS = ("mux", "amp", "esd")
GAP_L = 8000          # column | amp: supply straps of both blocks, SRC riser, CORE drop
GAP_V = 2500          # esd | mux (column): the SRC Metal5 run
GAP_M = 3500          # bottom row | mux (shelf): VDD bus, SRC run, TopMetal2 CORE return
STRAP_W = 1000        # Metal1 supply straps in the gaps
STRAP_OFF = 600       # strap edge to the block bbox
BUS_W = 1500          # VDD / VSS buses (Metal1)
RUN_W = 500           # Metal5 runs under the blocks
TM_W = 2000           # TopMetal2 CORE return


def block_pins(cell: db.Cell) -> dict:
    """{net: [Pin]} from the top-level x/25 labels of a block cell (pin box = the x/2 shape under
    the label, else the drawn metal under it)."""
    ly = cell.layout()
    out = {}
    for name, (ln, _) in L.items():
        if name not in METALS:
            continue
        tl = ly.find_layer(ln, TEXT_DT)
        if tl is None:
            continue
        pl = ly.find_layer(ln, PIN_DT)
        dl = ly.find_layer(ln, 0)
        for s in cell.shapes(tl).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp
            pt = db.Point(p.x, p.y)
            found = None
            for lay in (pl, dl):
                if lay is None:
                    continue
                for sh in cell.shapes(lay).each_overlapping(db.Box(pt, pt)):
                    found = sh.bbox()
                    break
                if found:
                    break
            if found is None:
                raise ValueError(f"{cell.name}: label {s.text.string} has no pin shape under it")
            out.setdefault(s.text.string, []).append(Pin(s.text.string, name, found))
    return out


def _draw_block(block, variant, sub_circuit, workdir: Path) -> Path:
    mod = importlib.import_module(f"whittle.blocks.{block}")
    return mod.draw(variant, sub_circuit, workdir / f"{block}.gds")


def _import_cell(ly: db.Layout, gds: Path, name: str) -> db.Cell:
    """Copy the top cell `name` of gds (with its hierarchy) into ly, keeping the name."""
    src = db.Layout()
    src.read(str(gds))
    cell = src.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no top cell {name}")
    if ly.has_cell(name):
        raise ValueError(f"channel: cell name {name} already used")
    dst = ly.create_cell(name)
    dst.copy_tree(cell)
    return dst


class Router:
    """Draws into the channel top cell and checks each signal shape against the blocks' own
    shapes on the same metal (a foreign shape closer than the metal's min space is an error, not a silent short)."""

    def __init__(self, top: db.Cell):
        self.top = top
        self.ly = top.layout()
        self.obstacles = {m: db.Region() for m in METALS}

    def add_block(self, inst: db.Instance):
        for m in METALS:
            lay = self.ly.find_layer(*L[m])
            if lay is None:
                continue
            r = db.Region(inst.cell.begin_shapes_rec(lay)).transformed(inst.trans)
            self.obstacles[m] += r.merged()

    def check(self, m: str, shape, allow: db.Box | None = None, what: str = ""):
        m = metal(m)
        reg = db.Region(shape) if not isinstance(shape, db.Region) else shape
        near = self.obstacles[m].interacting(reg.sized(min_space(m) - 1))
        if allow is not None:
            near = near.not_interacting(db.Region(allow))
        if not near.is_empty():
            raise ValueError(f"channel: {what} on {m} runs into a block shape at {near.bbox().to_dtype(0.001)}")

    def wire(self, m, pts, w, allow=None, what=""):
        poly = wire(self.top, m, pts, w)
        self.check(m, poly, allow, what)
        return poly

    def stack(self, x, y, m_from, m_to, allow=None, what="", w=0, h=0):
        """via stack; checks every metal strictly between pin and route layer (and the ends
        unless they sit on `allow`)."""
        a, b = METALS.index(metal(m_from)), METALS.index(metal(m_to))
        top_pad = via_stack(self.top, x, y, m_from, m_to, w, h)
        for i in range(min(a, b), max(a, b) + 1):
            m = METALS[i]
            s = pad_size(m, None, None)
            pb = box(x - s // 2, y - s // 2, x + s // 2, y + s // 2)
            self.check(m, pb, allow, what)
        return top_pad


def _pin(pins, block, net):
    ps = pins[block].get(net)
    if not ps:
        raise ValueError(f"channel: block {block} has no pin {net}")
    return max(ps, key=lambda p: p.box.width() * p.box.height())


def _pin_width(pin: Pin) -> int:
    """Width of a wire running into a pin along its long side: the pin's own width (the block may
    have neighbours at min pitch), never below the metal's min width."""
    from whittle.layout.layers import min_width
    short = min(pin.box.width(), pin.box.height())
    return max(min_width(pin.metal), snap(short, up=False))


def _escape(pin: Pin, bb: db.Box, out: int = 1000) -> tuple:
    """From a pin near the block edge, a point `out` beyond the nearest bbox edge (the wire runs
    on the pin's own metal perpendicular to that edge)."""
    c = pin.box.center()
    d = {"left": c.x - bb.left, "right": bb.right - c.x, "bottom": c.y - bb.bottom, "top": bb.top - c.y}
    side = min(d, key=d.get)
    x, y = c.x, c.y
    if side == "left":
        x = bb.left - out
    elif side == "right":
        x = bb.right + out
    elif side == "bottom":
        y = bb.bottom - out
    else:
        y = bb.top + out
    return side, (c.x, c.y), (x, y)



def floor_plan(sizes: dict, floor: str = "auto") -> dict:
    """Pick the smaller (by bbox estimate) of 'column' (esd under mux on the left, amp right) and
    'shelf' (esd and amp side by side, the mux mirrored across both: pays off for a wide mux).
    Returns {'name', 'places': {block: (x, y) of its bbox corner}, 'row_h'}."""
    x_col = STRAP_OFF + STRAP_W + 600
    w = {b: sizes[b].width() for b in BLOCKS}
    h = {b: sizes[b].height() for b in BLOCKS}
    margin_x, margin_y = x_col + 3000, 2 * (STRAP_OFF + BUS_W)
    col_w = max(w["mux"], w["esd"])
    column = {"name": "column", "row_h": 0,
              "places": {"esd": (x_col, 0), "mux": (x_col, h["esd"] + GAP_V), "amp": (x_col + col_w + GAP_L, 0)},
              "area": (col_w + GAP_L + w["amp"] + margin_x) * (max(h["esd"] + GAP_V + h["mux"], h["amp"]) + margin_y)}
    row_h = max(h["esd"], h["amp"])
    row_w = w["esd"] + GAP_L + w["amp"]
    shelf = {"name": "shelf", "row_h": row_h,
             "places": {"esd": (x_col, 0), "amp": (x_col + w["esd"] + GAP_L, 0), "mux": (x_col, row_h + GAP_M)},
             "area": (max(row_w, w["mux"]) + margin_x + STRAP_W + 2 * STRAP_OFF)
             * (row_h + GAP_M + h["mux"] + margin_y)}
    if floor != "auto":
        return {"column": column, "shelf": shelf}[floor]
    return min((column, shelf), key=lambda p: p["area"])


def draw(variant, circuit, gds_path, open_net: str | None = None, floor: str = "auto", **faults) -> Path:
    """Write the channel layout (top cell 'channel'); floor = 'auto' | 'column' | 'shelf'."""
    if faults:
        raise TypeError(f"channel.draw: unknown fault switches {sorted(faults)}")
    subs = {d.sub.name: d.sub for d in circuit.devices if d.kind == "sub"}
    missing = [b for b in BLOCKS if b not in subs]
    if missing:
        raise ValueError(f"channel circuit has no instance of {missing}")
    gds_path = Path(gds_path)
    ly = new_layout()
    top = ly.create_cell("channel")
    with tempfile.TemporaryDirectory(prefix="channel_") as tmp:
        cells = {b: _import_cell(ly, _draw_block(b, variant, subs[b], Path(tmp)), b) for b in BLOCKS}

    # ---- placement (the smaller of two floor plans, see the module doc)
    sizes = {b: cells[b].bbox() for b in BLOCKS}
    plan = floor_plan(sizes, floor)
    x_col = STRAP_OFF + STRAP_W + 600          # room for the esd's supply straps on its left
    bbs, insts = {}, {}
    for b in BLOCKS:
        cb = sizes[b]
        x0, y0 = plan["places"][b]
        if b == "mux" and plan["name"] == "shelf":     # mirrored: VDD rail down, next to the mid bus
            t = db.Trans(db.Trans.M0, x0 - cb.left, y0 + cb.top)
        else:
            t = db.Trans(x0 - cb.left, y0 - cb.bottom)
        insts[b] = top.insert(db.CellInstArray(cells[b].cell_index(), t))
        bbs[b] = cb.transformed(t)
    pins = {b: {n: [p.moved(insts[b].trans) for p in ps] for n, ps in block_pins(cells[b]).items()}
            for b in BLOCKS}
    R = Router(top)
    for b in BLOCKS:
        R.add_block(insts[b])
    y_top = max(bb.top for bb in bbs.values())
    gap_x0 = bbs["amp"].left - GAP_L
    x_end = bbs["amp"].right
    # ---- supplies: rail pin -> Metal1 stub beside the block -> strap -> bus
    vss_y = -STRAP_OFF - BUS_W // 2
    mux_strap_x = bbs["mux"].right + STRAP_OFF + STRAP_W // 2
    if plan["name"] == "column":
        mux_strap_x = max(mux_strap_x, gap_x0 + STRAP_OFF + STRAP_W // 2)
        vdd_y = y_top + STRAP_OFF + BUS_W // 2
        top_y, run_y, tm_y = vdd_y, bbs["esd"].top + GAP_V // 2, vdd_y
        buses = [(vss_y, 0, x_end), (vdd_y, 0, x_end)]
        bus_of = {b: {"VSS": vss_y, "VDD": vdd_y} for b in BLOCKS}
    else:
        vdd_y = plan["row_h"] + GAP_M // 2                     # mid bus between the rows
        top_y = y_top + STRAP_OFF + BUS_W // 2                 # VSS bus above the mux
        run_y, tm_y = vdd_y, vdd_y
        x_r = max(mux_strap_x + STRAP_W + 1000, x_end + STRAP_OFF + STRAP_W // 2)
        x_end = x_r + STRAP_W // 2
        buses = [(vss_y, 0, x_end), (top_y, 0, x_end), (vdd_y, 0, mux_strap_x + STRAP_W // 2 - BUS_W // 2)]   # wire ends stick out w/2
        wire(top, "Metal1", [(x_r, vss_y), (x_r, top_y)], STRAP_W)    # VSS: top bus to bottom bus
        bus_of = {"esd": {"VSS": vss_y, "VDD": vdd_y}, "amp": {"VSS": vss_y, "VDD": vdd_y},
                  "mux": {"VSS": top_y, "VDD": vdd_y}}
    for y, x0, x1 in buses:
        wire(top, "Metal1", [(x0, y), (x1, y)], BUS_W)
    for b, side in (("mux", "right"), ("amp", "left"), ("esd", "left")):
        bb = bbs[b]
        xs = mux_strap_x if b == "mux" else bb.left - STRAP_OFF - STRAP_W // 2
        for net, ybus in bus_of[b].items():
            p = _pin(pins, b, net)
            if metal(p.metal) != "Metal1":
                raise ValueError(f"channel: {b} {net} pin on {p.metal}, expected a Metal1 rail")
            yc = p.box.center().y
            ws = snap(min(p.box.height(), 2000), up=False)
            x_from = p.box.right if side == "right" else p.box.left
            if abs(x_from - (bb.right if side == "right" else bb.left)) > 1000:
                raise ValueError(f"channel: {b} {net} pin is not at its {side} edge")
            wire(top, "Metal1", [(x_from, yc), (xs, yc)], ws)
            wire(top, "Metal1", [(xs, yc), (xs, ybus)], STRAP_W)

    # ---- SRC: mux OUT -> Metal5 to the run between esd and mux -> gap -> Metal4 riser -> amp INP
    out = _pin(pins, "mux", "OUT")
    inp = _pin(pins, "amp", "INP")
    inn = _pin(pins, "amp", "INN")
    others = [p for n, ps in pins["mux"].items() if n.startswith(("IN", "SEL")) for p in ps]
    xs_clear = [p.box.center().x for p in others]
    cands = sorted(range(snap(out.box.left + 500), snap(out.box.right - 500), 100),
                   key=lambda v: -min([abs(v - c) for c in xs_clear] or [1e9]))
    x_o = cands[0] if cands else out.box.center().x
    y_o = out.box.center().y
    x_s = gap_x0 + 3000
    x_c = gap_x0 + 5600
    yi = inp.box.center().y
    w4 = pad_size("Metal4", "Via3", "Via4")
    if open_net != "SRC":
        R.stack(x_o, y_o, out.metal, "Metal5", allow=out.box, what="SRC at mux OUT")
        R.wire("Metal5", [(x_o, y_o), (x_o, run_y), (x_s, run_y)], RUN_W, what="SRC run")
        R.stack(x_s, run_y, "Metal5", "Metal4", what="SRC riser")
        # land on the pin's metal at the riser; the last run is as wide as the pin (the amp's
        # input tracks may sit at min pitch), passing just above/below the CORE drop to INN
        xi = inp.box.center().x
        if metal(inp.metal) == "Metal4":
            R.wire("Metal4", [(x_s, run_y), (x_s, yi), (xi, yi)], w4, allow=inp.box, what="SRC into INP")
        else:
            R.wire("Metal4", [(x_s, run_y), (x_s, yi)], w4, what="SRC riser")
            R.stack(x_s, yi, "Metal4", inp.metal, what="SRC landing")
            R.wire(inp.metal, [(x_s, yi), (inp.box.right, yi)], _pin_width(inp), allow=inp.box,
                   what="SRC into INP")

    # ---- CORE: amp OUT -> stack to TopMetal2 -> over the amp -> drop in the gap -> Metal3 -> amp
    #      INN, and Metal5 from the drop into esd CORE
    aout = _pin(pins, "amp", "OUT")
    core = _pin(pins, "esd", "CORE")
    side, p0, p1 = _escape(aout, bbs["amp"], out=2000)
    if open_net != "CORE":
        R.wire(aout.metal, [p0, p1], _pin_width(aout), allow=aout.box, what="CORE escape from amp OUT")
        R.stack(p1[0], p1[1], aout.metal, "TopMetal2", what="CORE stack at amp OUT")
        y_inn = inn.box.center().y
        dy = 2000 if y_inn < yi else -2000
        y_drop = y_inn - dy        # away from the INP wire
        R.wire("TopMetal2", [p1, (p1[0], tm_y), (x_c, tm_y), (x_c, y_drop)], TM_W, what="CORE return")
        R.stack(x_c, y_drop, "TopMetal2", "Metal3", what="CORE drop at INN")
        if metal(inn.metal) != "Metal3":
            raise ValueError(f"channel: amp INN on {inn.metal}; the CORE drop lands on Metal3")
        R.wire("Metal3", [(x_c, y_drop), (x_c, y_inn), (inn.box.right, y_inn)], _pin_width(inn), allow=inn.box,
               what="CORE into INN")
        xc, yc = core.box.center().x, core.box.center().y
        R.wire("Metal5", [(x_c, y_drop), (xc, y_drop), (xc, yc)], RUN_W, allow=core.box, what="CORE run to esd")
        R.stack(xc, yc, "Metal5", core.metal, allow=core.box, what="CORE at esd")

    # ---- channel pins: IN*/SEL* up to the top edge on Metal5, PAD on the esd's TopMetal2 pad
    pin_top = top_y + max(BUS_W, TM_W) // 2
    for name in [p for p in circuit.pins if p.startswith(("IN", "SEL"))]:
        p = _pin(pins, "mux", name)
        xp, yp = p.box.center().x, p.box.center().y
        R.stack(xp, yp, p.metal, "Metal5", allow=p.box, what=f"{name} at mux")
        R.wire("Metal5", [(xp, yp), (xp, pin_top)], RUN_W, what=f"{name} riser")
        label_net(top, name, "Metal5", box(xp - RUN_W // 2, pin_top - 1000, xp + RUN_W // 2, pin_top))
    pad = _pin(pins, "esd", "PAD")
    if metal(pad.metal) not in ("TopMetal1", "TopMetal2"):
        raise ValueError(f"channel: esd PAD on {pad.metal}, expected a top metal")
    label_net(top, "PAD", pad.metal, pad.box)
    label_net(top, "VDD", "Metal1", box(0, vdd_y - BUS_W // 2, 2000, vdd_y + BUS_W // 2))
    label_net(top, "VSS", "Metal1", box(0, vss_y - BUS_W // 2, 2000, vss_y + BUS_W // 2))
    add_boundary(top, 0)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_path))
    return gds_path
