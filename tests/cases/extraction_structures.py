"""Test structures for the extraction engine, drawn by code (klayout.db only; no kit cells).

Each function writes one GDS with a top cell of the same name and returns (gds_path, top, facts) where
facts holds the drawn geometry (um) the tests compute their hand values from. Pins: a polygon on the
metal's pin datatype 2 plus a text on its text datatype 25 (what the kit LVS and the engine read)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

DBU = 0.001
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "MIM": (36, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
     "TopVia1": (125, 0), "Vmim": (129, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


class Drawing:
    def __init__(self, top):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(top)
        self.name = top

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*L[layer])
        self.top.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, metal, name, x1, y1, x2, y2):
        g = L[metal][0]
        self.top.shapes(self.ly.layer(g, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.ly.layer(g, 25)).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2,
                                                                                        (y1 + y2) / 2))))

    def label(self, metal, name, x, y):
        self.top.shapes(self.ly.layer(L[metal][0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def write(self, outdir) -> Path:
        p = Path(outdir) / f"{self.name}.gds"
        p.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(p))
        return p


PIN = 0.3   # pin strip length at wire ends (um)


def long_wire(outdir, name="wire_m1", layer="Metal1", length=100.0, width=1.0):
    d = Drawing(name)
    d.box(layer, 0, 0, length, width)
    d.pin(layer, "A", 0, 0, PIN, width)
    d.pin(layer, "B", length - PIN, 0, length, width)
    return d.write(outdir), name, dict(layer=layer, length=length, width=width, pin=PIN)


def serpentine(outdir, name="serp_m2", layer="Metal2", legs=6, leg=50.0, width=0.5, space=1.0):
    """legs horizontal runs of `leg` um joined at alternate ends by vertical links (width x pitch)."""
    d = Drawing(name)
    pitch = width + space
    for i in range(legs):
        d.box(layer, 0, i * pitch, leg, i * pitch + width)
        if i < legs - 1:
            x = leg - width if i % 2 == 0 else 0
            d.box(layer, x, i * pitch, x + width, (i + 1) * pitch + width)
    d.pin(layer, "A", 0, 0, PIN, width)
    yl = (legs - 1) * pitch
    xe = leg - PIN if (legs - 1) % 2 == 0 else 0     # the last leg ends where its link is not
    d.pin(layer, "B", xe, yl, xe + PIN, yl + width)
    return d.write(outdir), name, dict(layer=layer, legs=legs, leg=leg, width=width, space=space, pin=PIN)


def plate(outdir, name="plate_m2", layer="Metal2", size=20.0):
    d = Drawing(name)
    d.box(layer, 0, 0, size, size)
    d.pin(layer, "P", 0, 0, PIN, size)
    d.pin(layer, "Q", size - PIN, 0, size, size)
    return d.write(outdir), name, dict(layer=layer, size=size, pin=PIN)


def parallel_lines(outdir, name="pair_m1", layer="Metal1", length=50.0, width=0.3, space=0.3):
    d = Drawing(name)
    for i, (a, b) in enumerate((("A1", "B1"), ("A2", "B2"))):
        y = i * (width + space)
        d.box(layer, 0, y, length, y + width)
        d.pin(layer, a, 0, y, PIN, y + width)
        d.pin(layer, b, length - PIN, y, length, y + width)
    return d.write(outdir), name, dict(layer=layer, length=length, width=width, space=space, pin=PIN)


def via_chain(outdir, name="vchain", links=10, w=0.5, link_len=5.0, cut=0.19, enc=0.155):
    """Alternating Metal1 / Metal2 links joined by one Via1 cut at each overlap; pins at the M1 ends."""
    d = Drawing(name)
    x = 0.0
    ov = cut + 2 * enc    # overlap square where the via sits
    for i in range(links):
        layer = "Metal1" if i % 2 == 0 else "Metal2"
        d.box(layer, x, 0, x + link_len, w)
        if i < links - 1:
            cx = x + link_len - ov / 2
            d.box("Via1", cx - cut / 2, w / 2 - cut / 2, cx + cut / 2, w / 2 + cut / 2)
        x += link_len - ov
    total = x + ov
    last = "Metal1" if (links - 1) % 2 == 0 else "Metal2"
    d.pin("Metal1", "A", 0, 0, PIN, w)
    d.pin(last, "B", total - PIN, 0, total, w)
    return d.write(outdir), name, dict(links=links, w=w, link_len=link_len, overlap=ov, cut=cut, pin=PIN,
                                       last=last)


# ---- a small realistic cell: inverter (nmos + pmos) driving a cmim load, with wires ---------------------
def _mos(d, x0, y0, w, l, pmos):
    """One MOS, Activ lower-left at (x0, y0): source left, drain right, gate head on top.
    Returns dict of terminal M1 boxes and the gate M1 box."""
    ax2 = x0 + 0.34 + l + 0.34
    d.box("Activ", x0, y0, ax2, y0 + w)
    gx1 = x0 + 0.34
    d.box("GatPoly", gx1, y0 - 0.18, gx1 + l, y0 + w + 0.18)
    hx = gx1 + l / 2 - 0.1       # head shifted toward the source: keeps its Metal1 clear of the drain strap
    d.box("GatPoly", hx - 0.15, y0 + w + 0.18, hx + 0.15, y0 + w + 0.48)
    d.box("Cont", hx - 0.08, y0 + w + 0.25, hx + 0.08, y0 + w + 0.41)
    d.box("Metal1", hx - 0.155, y0 + w + 0.18, hx + 0.155, y0 + w + 0.48)
    ym = y0 + w / 2
    for cx in (x0 + 0.15, ax2 - 0.15):
        d.box("Cont", cx - 0.08, ym - 0.08, cx + 0.08, ym + 0.08)
        d.box("Metal1", cx - 0.09, ym - 0.13, cx + 0.09, ym + 0.13)
    if pmos:
        d.box("pSD", x0 - 0.18, y0 - 0.3, ax2 + 0.18, y0 + w + 0.3)
    return dict(s=(x0 + 0.15, ym), d=(ax2 - 0.15, ym), g=(hx, y0 + w + 0.33), ax2=ax2)


def _tap(d, x, y, p_tap):
    d.box("Activ", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if p_tap:
        d.box("pSD", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    d.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    d.box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def _via_stack(d, x, y, top):
    """Cuts and landing pads from Metal1 up to `top` (Metal2..TopMetal1) centred at (x, y)."""
    i_top = METALS.index(top)
    for i in range(i_top):
        via = VIAS[i]
        c = 0.42 if via == "TopVia1" else 0.19
        e = 0.6 if via == "TopVia1" else 0.1
        d.box(via, x - c / 2, y - c / 2, x + c / 2, y + c / 2)
        for m in (METALS[i], METALS[i + 1]):
            h = c / 2 + (e if m != "Metal1" else 0.05)
            if m == "TopMetal1":
                h = max(h, 0.9)
            d.box(m, x - h, y - h, x + h, y + h)


def inverter_cap(outdir, name="inv_cap"):
    """nmos W1/L0.13 and pmos W2/L0.13 forming an inverter IN -> OUT, a 6x6 um cmim from OUT to VSS, and a
    40 um Metal1 output wire to the cap; pins IN OUT VDD VSS. Returns facts including the LVS netlist text."""
    d = Drawing(name)
    n = _mos(d, 0.0, 0.0, 1.0, 0.13, pmos=False)
    p = _mos(d, 0.0, 3.0, 2.0, 0.13, pmos=True)
    d.box("NWell", -1.4, 2.4, 1.6, 5.8)
    _tap(d, -0.9, 0.5, p_tap=True)       # substrate tie (VSS)
    _tap(d, -0.9, 4.0, p_tap=False)      # n-well tie (VDD)
    # VSS rail: nmos source + ptap; VDD: pmos source + ntap
    d.box("Metal1", -1.03, 0.37, n["s"][0] + 0.09, 0.63)
    d.box("Metal1", -1.03, -1.0, -0.77, 0.63)
    d.box("Metal1", -1.03, -1.3, 12.0, -1.0)           # VSS rail along the bottom
    d.box("Metal1", -1.03, 3.87, p["s"][0] + 0.09, 4.13)
    d.box("Metal1", -1.03, 3.87, -0.77, 6.5)
    d.box("Metal1", -1.03, 6.5, 3.0, 6.8)              # VDD rail
    # gate connection: nmos gate head M1 up to pmos... pmos gate head is above pmos; join on the right side
    # with a Metal2 strap through Via1 on both gate heads
    for g in (n["g"], p["g"]):
        _via_stack(d, g[0], g[1], "Metal2")
    d.box("Metal2", n["g"][0] - 0.15, n["g"][1], n["g"][0] + 0.15, p["g"][1])
    d.box("Metal2", n["g"][0] - 0.15, p["g"][1] - 0.15, -2.5, p["g"][1] + 0.15)
    d.pin("Metal2", "IN", -2.5, p["g"][1] - 0.15, -2.2, p["g"][1] + 0.15)
    # drains joined by Metal1, then the 40 um output wire to the cap (on the right)
    dx = n["d"][0]
    d.box("Metal1", dx - 0.09, n["d"][1] - 0.13, dx + 0.09, p["d"][1] + 0.13)
    d.box("Metal1", dx - 0.09, 2.0, dx + 40.0, 2.3)
    d.pin("Metal1", "OUT", dx + 0.5, 2.0, dx + 0.8, 2.3)
    # cmim: bottom plate Metal5 at (cx0, cy0), MIM 6x6, top TopMetal1 with 4 Vmim cuts
    cx0, cy0 = dx + 40.0, -3.0
    d.box("Metal5", cx0, cy0, cx0 + 7.2, cy0 + 7.2)
    d.box("MIM", cx0 + 0.6, cy0 + 0.6, cx0 + 6.6, cy0 + 6.6)
    d.box("TopMetal1", cx0 + 0.6, cy0 + 0.6, cx0 + 6.6, cy0 + 6.6)
    for vx in (2.4, 4.8):
        for vy in (2.4, 4.8):
            d.box("Vmim", cx0 + vx - 0.21, cy0 + vy - 0.21, cx0 + vx + 0.21, cy0 + vy + 0.21)
    # top plate -> OUT: TopMetal1 strap left to a via stack landing on the OUT wire
    sx, sy = cx0 - 3.0, 2.15
    d.box("TopMetal1", sx - 0.9, sy - 0.9, cx0 + 1.5, sy + 0.9)
    _via_stack(d, sx, sy, "TopMetal1")
    # bottom plate -> VSS: Metal5 tongue down to a stack on the VSS rail extension
    bx, by = cx0 + 3.6, -1.15
    d.box("Metal1", 10.0, -1.3, bx + 0.5, -1.0)
    d.box("Metal5", bx - 0.3, by - 0.3, bx + 0.3, cy0 + 0.5)
    _via_stack(d, bx, by, "Metal5")
    d.pin("Metal1", "VSS", 0.0, -1.3, 0.3, -1.0)
    d.pin("Metal1", "VDD", 0.0, 6.5, 0.3, 6.8)
    lvs = "\n".join([f".subckt {name} IN OUT VDD VSS",
                     "MN1 OUT IN VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1",
                     "MP1 OUT IN VDD VDD sg13_lv_pmos W=2u L=0.13u ng=1 m=1",
                     "C1 OUT VSS cap_cmim W=6u L=6u m=1", ".ends", ""])
    return d.write(outdir), name, dict(lvs=lvs, out_wire=(40.0, 0.3))


def inverter_pair(outdir, name="inv_pair", dy=15.0):
    """Hierarchy: two instances of inverter_cap's cell under one top, inputs tied, outputs OUT1 / OUT2; supply and
    input columns on Metal3 at the left. Returns (gds, top, facts with the hierarchical LVS netlist)."""
    sub_gds, sub, f = inverter_cap(Path(outdir) / "sub")
    d = Drawing(name)
    d.ly.read(str(sub_gds))
    subcell = d.ly.cell(sub)
    for k in range(2):
        d.top.insert(db.DCellInstArray(subcell.cell_index(), db.DTrans(db.DVector(0, k * dy))))
        y0 = k * dy
        d.box("Metal1", -6.2, y0 - 1.3, 0.0, y0 - 1.0)            # VSS rail to its column
        _via_stack(d, -6.0, y0 - 1.15, "Metal3")
        d.box("Metal1", -8.2, y0 + 6.5, 0.0, y0 + 6.8)            # VDD rail
        _via_stack(d, -8.0, y0 + 6.65, "Metal3")
        d.box("Metal2", -10.2, y0 + 5.18, -2.5, y0 + 5.48)        # IN strap (the sub-cell's IN pin is at x -2.5)
        _via_stack(d, -10.0, y0 + 5.33, "Metal3")
        d.label("Metal1", f"OUT{k + 1}", 1.6, y0 + 2.15)
    for x, net in ((-6.0, "VSS"), (-8.0, "VDD"), (-10.0, "IN")):
        d.box("Metal3", x - 0.2, -1.6, x + 0.2, dy + 7.0)
        d.pin("Metal3", net, x - 0.2, -1.6, x + 0.2, -1.3)
    lvs = f["lvs"] + "\n".join([f".subckt {name} IN OUT1 OUT2 VDD VSS",
                                f"X1 IN OUT1 VDD VSS {sub}", f"X2 IN OUT2 VDD VSS {sub}", ".ends", ""])
    return d.write(outdir), name, dict(lvs=lvs)


def diode_pair(outdir, name="diode_pair", gap=20.0):
    """Two 2 x 2 um dantenna diodes on one cathode net C, `gap` um apart along a Metal1 wire from pin C; a
    substrate tap labelled VSS. The kit LVS combines them into one device with m=2."""
    d = Drawing(name)
    for k in range(2):
        x0 = k * gap
        d.box("Activ", x0, 0, x0 + 2, 2)
        d.ly.layer(99, 31)
        d.top.shapes(d.ly.layer(99, 31)).insert(db.DBox(x0, 0, x0 + 2, 2))
        for cx in (0.5, 1.5):
            for cy in (0.5, 1.5):
                d.box("Cont", x0 + cx - 0.08, cy - 0.08, x0 + cx + 0.08, cy + 0.08)
        d.box("Metal1", x0 + 0.2, 0.2, x0 + 1.8, 1.8)
    d.box("Metal1", -3.0, 0.85, gap + 1.0, 1.15)          # the cathode wire
    d.pin("Metal1", "C", -3.0, 0.85, -2.7, 1.15)
    _tap(d, 1.0, -3.0, p_tap=True)
    d.box("Metal1", 0.87, -3.13, 4.0, -2.87)
    d.pin("Metal1", "VSS", 3.7, -3.13, 4.0, -2.87)
    lvs = "\n".join([f".subckt {name} C VSS", "D1 VSS C dantenna A=4p P=8u", "D2 VSS C dantenna A=4p P=8u",
                     ".ends", ""])
    return d.write(outdir), name, dict(lvs=lvs, gap=gap)
