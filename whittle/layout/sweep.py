"""The parameter sweep of every primitive (>= 5 sets each), used by the tests and the area table.

build(outdir) puts every sweep cell as an instance under one top cell 'sweep_all' in
outdir/sweep.gds (one DRC run covers all of them) and writes outdir/<cell>.spice for LVS."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from whittle.layout import cap, diode, guard, mos, pairs, res, stacks
from whittle.layout.cell import Pin, Primitive, _text, add_devices, label_net, place
from whittle.layout.layers import TEXT_DT, li, new_layout
from whittle.layout.route import connect, via_stack, wire
from whittle.netlist.circuit import Circuit


def inverter(ly, wn=1.0, wp=2.0, l=0.13, ng=2, name="route_inverter") -> Primitive:
    """Two MOS placed flat and routed with connect(): D-D on Metal2, gates on Metal3, taps to sources."""
    n, p = mos.nmos(wn, l, ng, ly=ly), mos.pmos(wp, l, ng, ly=ly)
    top = ly.create_cell(name)
    c = Circuit(name, ["IN", "OUT", "VDD", "VSS"])
    nn = {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}
    pn = {"D": "OUT", "G": "IN", "S": "VDD", "B": "VDD"}
    a = place(top, n, 0, 0, rename=nn)
    add_devices(c, n, nn, "MN")
    b = place(top, p, 0, n.cell.bbox().top - p.cell.bbox().bottom + 1500, rename=pn)
    add_devices(c, p, pn, "MP")
    connect(top, a["D"], b["D"], "Metal2")
    x_out = max(n.cell.bbox().right, p.cell.bbox().right) + 600
    ends = []
    for g in (a["G"], b["G"]):
        y = g.center.y
        wire(top, "Metal1", [(g.center.x, y), (x_out, y)], 300)
        ends.append(Pin("IN", "Metal1", db.Box(x_out - 150, y - 150, x_out + 150, y + 150)))
    connect(top, ends[0], ends[1], "Metal3")
    connect(top, a["S"], a["B"], "Metal2", a_at=(0.1, 0.5), b_at=(0.1, 0.5))
    connect(top, b["S"], b["B"], "Metal2", a_at=(0.1, 0.5), b_at=(0.1, 0.5))
    out = []
    for pins in (a, b):
        for k, pin in pins.items():
            if k != "B" and pin.net not in {q.net for q in out}:
                label_net(top, pin.net, pin.metal, pin.box)
                out.append(pin)
    ly.delete_cell(n.cell.cell_index())
    ly.delete_cell(p.cell.cell_index())
    return Primitive(top, c, out, ly, substrate="VSS")


def ladder(ly, top_metal="TopMetal2", name=None) -> Primitive:
    """An rppd whose B end climbs Metal1 -> top_metal, runs across on each metal in turn and comes
    back down to a Metal1 pin B far away: LVS only matches if every via and wire connects."""
    from whittle.layout.layers import METALS, metal
    name = name or f"route_ladder_{metal(top_metal)}"
    r = res.rppd(0.5, 2, ly=ly)
    top = ly.create_cell(name)
    pins = place(top, r)
    out = []
    for k in ("A", "BULK"):
        label_net(top, k, pins[k].metal, pins[k].box)
        out.append(pins[k])
    start = pins["B"].center
    x, y = start.x, start.y
    ms = METALS[: METALS.index(metal(top_metal)) + 1]
    step = 6000
    via_stack(top, x, y, "Metal1", ms[-1])
    # run along the top metal, then drop one metal at a time, stepping right on each
    for i, m in enumerate(reversed(ms)):
        nx = x + step
        from whittle.layout.route import pad_size
        wire(top, m, [(x, y), (nx, y)], pad_size(m, None, None))
        x = nx
        if m != "Metal1":
            via_stack(top, x, y, m, ms[len(ms) - 2 - i])
    end = db.Box(x - 150, y - 150, x + 150, y + 150)
    top.shapes(ly.layer(8, 0)).insert(end)
    label_net(top, "B", "Metal1", end)
    out.append(Pin("B", "Metal1", end))
    c = Circuit(name, ["A", "B", "BULK"])
    add_devices(c, r, {"A": "A", "B": "B", "BULK": "BULK"}, "R")
    ly.delete_cell(r.cell.cell_index())
    return Primitive(top, c, out, ly, substrate="BULK")


def _cases():
    """(generator, callable(ly) -> Primitive, lvs?) for every sweep cell."""
    C = []
    for kind in ("nmos", "pmos"):
        for (w, l, ng) in [(0.3, 0.13, 1), (1, 0.13, 1), (3, 0.5, 3), (8, 1, 4), (10, 0.13, 5), (0.6, 2, 2)]:
            C.append(("mos", lambda ly, k=kind, w=w, l=l, ng=ng: mos.mos(k, w, l, ng, ly=ly), True))
    for (w, l) in [(2, 2), (5, 5), (10, 20), (28, 28)]:
        C.append(("cmim", lambda ly, w=w, l=l: cap.cmim(w, l, ly=ly), True))
    C.append(("cmim", lambda ly: cap.cmim_array(4, 3, ["AAA", "BBB"], ly=ly), True))
    C.append(("cmim", lambda ly: cap.cmim_array(6, 6, cap.common_centroid(2), ly=ly), True))
    C.append(("cmim", lambda ly: cap.cmim_array(10, 10, cap.common_centroid(4, dummies=True),
                                                nets={"D": "BOT"}, ly=ly), True))
    for (w, l, s) in [(0.5, 0.5, 1), (0.5, 2, 1), (1, 5, 3), (0.5, 1, 2), (2, 10, 4), (0.8, 3, 5)]:
        C.append(("rppd", lambda ly, w=w, l=l, s=s: res.rppd(w, l, s, ly=ly), True))
    C += [("pairs", lambda ly: pairs.matched_row("nmos", 1, 0.5, "DABBAD", ly=ly), True),
          ("pairs", lambda ly: pairs.matched_row("pmos", 2, 1, "ABAB", ly=ly), True),
          ("pairs", lambda ly: pairs.matched_row("nmos", 0.5, 0.13, "DAABD",
                                                 {"A": ("G", "DA"), "B": ("G", "DB")}, ly=ly), True),
          ("pairs", lambda ly: pairs.common_centroid_pair("nmos", 1, 0.5, 2, ly=ly), True),
          ("pairs", lambda ly: pairs.common_centroid_pair("pmos", 2, 0.13, 4, dummies=False, ly=ly), True),
          ("pairs", lambda ly: pairs.interdigitated_pair("nmos", 1, 0.13, 3, ly=ly), True)]
    C += [("guard", lambda ly: guard.ringed(mos.nmos(2, 0.13, 2, tap=False, ly=ly), "ptap"), True),
          ("guard", lambda ly: guard.ringed(mos.pmos(4, 0.5, 2, tap=False, ly=ly), "ntap"), True),
          ("guard", lambda ly: guard.ringed(mos.nmos(1, 1, 1, tap=False, ly=ly), "ptap", open_side="top",
                                            name="nmos_ring_open_top"), True),
          ("guard", lambda ly: guard.ringed(res.rppd(0.5, 3, 2, tie=False, ly=ly), "ptap", net="BULK"), True),
          ("guard", lambda ly: guard.guard_ring("ptap", 5, 4, ly=ly), False),
          ("guard", lambda ly: guard.guard_ring("ntap", 3, 6, open_side="top", ly=ly), False)]
    for (k, w, l, n) in [("dantenna", 0.78, 0.78, 1), ("dantenna", 1, 10, 4), ("dantenna", 2, 2, 2),
                         ("dpantenna", 0.78, 0.78, 1), ("dpantenna", 2, 5, 3), ("dpantenna", 1, 20, 2)]:
        C.append(("diode", lambda ly, k=k, w=w, l=l, n=n: diode.diode_stripes(k, w, l, n, ly=ly), True))
    # compact forms of narrow, long and stacked devices (the amplifier's bias, replica and start-up devices)
    C += [("stacks", lambda ly: stacks.narrow_mos("nmos", 0.15, 0.13, 1, "narrow_n1", ly), True),
          ("stacks", lambda ly: stacks.narrow_mos("pmos", 0.6, 2, 3, "narrow_p3", ly), True),
          ("stacks", lambda ly: stacks.chain_prim("nmos", 0.15, 5, 4, "chain_n4", ly), True),
          ("stacks", lambda ly: stacks.chain_prim("pmos", 0.15, 2.61, 4, "chain_p4", ly), True),
          ("stacks", lambda ly: stacks.chain_prim("pmos", 0.815, 4.53, 3, "chain_p3_wide", ly), True),
          ("stacks", lambda ly: stacks.chain_prim("nmos", 1.2, 1, 2, "chain_n2_wide", ly), True),
          ("stacks", lambda ly: stacks.diode_chain_prim("nmos", 0.15, 0.13, 4, "dchain_n4", ly), True),
          ("stacks", lambda ly: stacks.diode_chain_prim("nmos", 0.2, 1, 2, "dchain_n2", ly), True),
          ("stacks", lambda ly: stacks.diode_chain_prim("pmos", 0.15, 0.5, 3, "dchain_p3", ly), True)]
    C += [("route", lambda ly: inverter(ly), True),
          ("route", lambda ly: inverter(ly, 2, 4, 0.5, 4, name="route_inverter_ng4"), True),
          ("route", lambda ly: ladder(ly, "Metal3"), True),
          ("route", lambda ly: ladder(ly, "Metal5"), True),
          ("route", lambda ly: ladder(ly, "TopMetal2"), True)]
    return C


def build(outdir, only: set | None = None):
    """Generate the sweep: returns (gds path, top name, [(generator, cell name, spice path|None, area_um2,
    substrate pin|None)])."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    made = []
    for gen, fn, lvs in _cases():
        if only and gen not in only:
            continue
        p = fn(ly)
        spice = None
        if lvs:
            spice = outdir / f"{p.cell.name}.spice"
            spice.write_text(p.circuit.lvs_spice())
        made.append((gen, p, spice))
    top = ly.create_cell("sweep_all")
    x, y, row_h, row_w = 0, 0, 0, 400_000
    for k, (gen, p, _) in enumerate(made):
        b = p.cell.bbox()
        if x and x + b.width() > row_w:
            x, y, row_h = 0, y + row_h + 5000, 0
        t = db.Trans(x - b.left, y - b.bottom)
        top.insert(db.CellInstArray(p.cell.cell_index(), t))
        # an unnamed stub on every pin makes it a real subcircuit pin for deep LVS (a cell pin
        # that nothing outside touches is dropped from the extracted subcircuit)
        # named like batch_netlist's nets: the LVS deck makes a top pin of every named top net
        for pin in p.pins:
            bb = pin.box.transformed(t)
            top.shapes(li(ly, pin.metal)).insert(bb)
            net = "sub" if pin.net == p.substrate else f"n{k}_{pin.net}"
            top.shapes(li(ly, pin.metal, TEXT_DT)).insert(_text(net, bb))
        x += b.width() + 5000
        row_h = max(row_h, b.height())
    gds = outdir / "sweep.gds"
    ly.write(str(gds))
    return gds, "sweep_all", [(g, p.cell.name, s, p.area_um2(), p.substrate) for g, p, s in made]


def batch_netlist(made, top: str, path) -> Path:
    """One hierarchical LVS netlist for the whole sweep: every cell's .subckt plus a top cell that
    instantiates each once with nets of its own (deep-mode LVS then compares cell by cell)."""
    parts, calls = [], []
    for i, (_gen, cell, spice, _area, sub) in enumerate(made):
        if spice is None:
            continue
        text = Path(spice).read_text()
        parts.append(text)
        pins = next(l for l in text.splitlines() if l.startswith(f".subckt {cell} ")).split()[2:]
        # substrate-tied pins are one net in the layout (the common p-substrate)
        calls.append(f"X{i} {' '.join('sub' if p == sub else f'n{i}_{p}' for p in pins)} {cell}")
    body = "\n".join(parts) + f"\n.subckt {top}\n" + "\n".join(calls) + "\n.ends\n"
    path = Path(path)
    path.write_text(body)
    return path
