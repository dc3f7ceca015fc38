"""Guard-ring rule for the ESD cell's diode stripes (the kit's DRC/LVS have no such rule: a ring is
no device, so LVS matches with or without it).

For every diode stripe (Recog.diode 99/31 over Activ):
  type      dantenna = N+ stripe (no pSD) outside NWell; dpantenna = P+ stripe (pSD) inside NWell
  enclosed  a single Activ polygon with a hole around the stripe exists (the ring is closed)
  ring type dantenna: p+ ring (fully under pSD, outside NWell: a substrate tie);
            dpantenna: n+ ring (no pSD, fully inside NWell: a well tie)
  tied      the ring's Activ is connected through Cont/metal/vias (not through the substrate or
            the well) to the net that carries the rail's pin label (x/25): VSS for the p+ ring,
            VDD for the n+ ring. Connectivity is traced with klayout.db.LayoutToNetlist.
    python -m whittle.signoff.guard_rule X.gds [--top esd] [--vss VSS] [--vdd VDD] [--variant V.yaml]
exit 1 on any violation (one line per stripe and why), 0 when every stripe passes; with
--variant the verdict goes into build/<variant>/signoff.json (blocks.esd.guard_ring)."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL, RECOG = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (99, 31)
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
         ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
         ("TopVia2", 133), ("TopMetal2", 134)]
TEXT_DT = 25


@dataclass
class StripeVerdict:
    kind: str
    where: tuple         # stripe centre (um)
    ok: bool
    why: str

    def line(self) -> str:
        return f"{'PASS' if self.ok else 'FAIL'} {self.kind} stripe at ({self.where[0]:.2f}, {self.where[1]:.2f}) um: {self.why}"


@dataclass
class GuardResult:
    stripes: list = field(default_factory=list)
    errors: list = field(default_factory=list)    # problems not tied to one stripe

    @property
    def ok(self) -> bool:
        return bool(self.stripes) and not self.errors and all(s.ok for s in self.stripes)

    def report(self) -> str:
        return "\n".join([s.line() for s in self.stripes] + [f"FAIL {e}" for e in self.errors])


def _region(ly, top, ld) -> db.Region:
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _inner_point(poly: db.Polygon) -> db.Point:
    """A point certainly inside poly (centre of its first trapezoid piece)."""
    piece = poly.decompose_trapezoids()[0]
    b = piece.bbox()
    return b.center()


def _connectivity(ly, top):
    """LayoutToNetlist over Activ (split at gates) - Cont - Metal1 ... TopMetal2, with the x/25 labels.
    Substrate and wells are deliberately not conductors: a ring counts as tied only through metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for name, ld in (("Activ", ACTIV), ("GatPoly", GATPOLY), ("Cont", CONT)):
        lay[name] = l2n.make_layer(ly.layer(*ld), name)
    sd = lay["Activ"] - lay["GatPoly"]
    l2n.register(sd, "sd")
    for name, num in STACK:
        lay[name] = l2n.make_layer(ly.layer(num, 0), name)
    l2n.connect(sd)
    l2n.connect(lay["GatPoly"])
    l2n.connect(lay["Cont"])
    l2n.connect(sd, lay["Cont"])
    l2n.connect(lay["GatPoly"], lay["Cont"])
    l2n.connect(lay["Cont"], lay["Metal1"])
    texts = []
    for i, (name, num) in enumerate(STACK):
        l2n.connect(lay[name])
        if i + 1 < len(STACK):
            l2n.connect(lay[name], lay[STACK[i + 1][0]])
        if name.startswith(("Metal", "TopMetal")):
            tl = l2n.make_text_layer(ly.layer(num, TEXT_DT), name + "_text")
            l2n.connect(lay[name], tl)
            texts.append((name, num))
    l2n.extract_netlist()
    # label -> nets carrying it
    label_nets = {}
    for name, num in texts:
        li = ly.find_layer(num, TEXT_DT)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                net = l2n.probe_net(lay[name], db.DPoint(t.x * ly.dbu, t.y * ly.dbu))
                if net is not None:
                    label_nets.setdefault(t.string, set()).add(net.cluster_id)
            it.next()
    return l2n, sd, label_nets


def check(gds, top: str | None = None, vss: str = "VSS", vdd: str = "VDD") -> GuardResult:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cells()[0]
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    act, psd, nwell, recog = (_region(ly, cell, ld) for ld in (ACTIV, PSD, NWELL, RECOG))
    res = GuardResult()
    stripes = (act & recog).merged()
    if stripes.is_empty():
        res.errors.append("no diode stripe (Recog.diode 99/31 over Activ) in the cell")
        return res
    ties = act - recog          # ring candidates: Activ polygons that are not stripes
    rings = [p for p in ties.each() if p.holes() > 0]
    l2n, sd, label_nets = _connectivity(ly, cell)
    for sp in stripes.each():
        sr = db.Region(sp)
        c = sp.bbox().center()
        where = (c.x * ly.dbu, c.y * ly.dbu)
        p_type = not (sr & psd).is_empty()
        in_well = (sr - nwell).is_empty()
        if not p_type and (sr & nwell).is_empty():
            kind, want, rail = "dantenna", "ptap", vss
        elif p_type and in_well:
            kind, want, rail = "dpantenna", "ntap", vdd
        else:
            res.stripes.append(StripeVerdict("unknown", where, False,
                               f"stripe is {'P+' if p_type else 'N+'} {'inside' if in_well else 'outside/partly in'} "
                               "NWell: neither dantenna nor dpantenna"))
            continue
        around = []
        for rp in rings:
            hull = db.Region(db.Polygon(list(rp.each_point_hull())))
            hole = hull - db.Region(rp)
            if (sr - hole).is_empty():
                around.append(rp)
        if not around:
            # tie Activ of the ring's type that reaches past the stripe on all four sides but does not
            # close: an open ring; anything less (e.g. only the tie stripes between diodes): no ring
            typed = (ties & psd) - nwell if want == "ptap" else (ties - psd) & nwell
            near = typed.interacting(db.Region(sp.bbox().enlarged(3000, 3000)))
            nb, sb = near.bbox(), sp.bbox()
            open_ring = (not near.is_empty() and nb.left < sb.left and nb.right > sb.right
                         and nb.bottom < sb.bottom and nb.top > sb.top)
            why = (f"{want} ring open: its Activ reaches around the stripe but does not close" if open_ring
                   else f"no {want} guard ring around the stripe")
            res.stripes.append(StripeVerdict(kind, where, False, why))
            continue
        rp = min(around, key=lambda p: p.area())   # the innermost closed ring
        rr = db.Region(rp)
        is_p = (rr - psd).is_empty()
        is_n = (rr & psd).is_empty()
        ring_in_well = (rr - nwell).is_empty()
        ring_out_well = (rr & nwell).is_empty()
        if want == "ptap" and not (is_p and ring_out_well):
            res.stripes.append(StripeVerdict(kind, where, False,
                               "closed ring is not a p+ substrate ring (needs pSD over all of it, no NWell)"))
            continue
        if want == "ntap" and not (is_n and ring_in_well):
            res.stripes.append(StripeVerdict(kind, where, False,
                               "closed ring is not an n+ ring in NWell (needs no pSD, NWell under all of it)"))
            continue
        pt = _inner_point(rp)
        net = l2n.probe_net(sd, db.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
        rail_ids = label_nets.get(rail, set())
        if not rail_ids:
            res.stripes.append(StripeVerdict(kind, where, False, f"no {rail} pin label (x/25) in the cell"))
            continue
        if net is None or net.cluster_id not in rail_ids:
            names = sorted(k for k, ids in label_nets.items() if net is not None and net.cluster_id in ids)
            res.stripes.append(StripeVerdict(kind, where, False,
                               f"{want} ring closed but not tied to {rail} through metal"
                               + (f" (its net carries {', '.join(names)})" if names else " (floating)")))
            continue
        res.stripes.append(StripeVerdict(kind, where, True, f"closed {want} ring tied to {rail}"))
    return res


def record(variant, result: GuardResult):
    from whittle.signoff.report import set_block
    set_block(variant, "esd", guard_ring="pass" if result.ok else "fail")


def run(variant, outdir) -> int:
    """Target function: the rule on build/<variant>/esd.gds, verdict into signoff.json."""
    gds = Path(outdir) / "esd.gds"
    if not gds.exists():
        print(f"guard_rule: {gds} missing - run `make gds` first")
        return 3
    r = check(gds, "esd")
    print(r.report())
    record(variant, r)
    return 0 if r.ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m whittle.signoff.guard_rule", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--vss", default="VSS")
    ap.add_argument("--vdd", default="VDD")
    ap.add_argument("--variant", help="variant YAML: record the verdict in its signoff.json")
    a = ap.parse_args(argv)
    r = check(a.gds, a.top, a.vss, a.vdd)
    print(r.report())
    print(f"guard rings {a.gds} [{a.top or ''}]: {'PASS' if r.ok else 'FAIL'}")
    if a.variant:
        from whittle.spec.variant import load_variant
        record(load_variant(a.variant), r)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
