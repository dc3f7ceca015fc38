"""Coupling diagnostic: extracted coupling capacitance between SCHEMATIC nets of a block, and where on the
layout each large coupling comes from.

The engine names unlabelled nets n<k>; the kit LVS run (which the extraction flow does anyway) cross-references
the layout nets to the schematic ones. Each device terminal carries its LVS net (DeviceRec.net_keys: the layout
net's name, or '#<cluster id>' when it has none) and its extracted node, so every extracted net that reaches a
device gets its schematic name. The engine's `trace` hook lists every coupling piece with its two layers and
boxes; the pieces are summed per schematic pair and per layer pair, and the largest are located (um).

    python -m whittle.extract.coupling build/<v>/amp.gds build/<v>/amp.spice [--top amp] [--run-dir D]
        [--nets G1,F,X,VGRF,A,DA,DM,BL,BH,OUT] [--min 0.1]
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from whittle.extract import engine

HOT = ("G1", "F", "X", "VGRF", "A", "DA", "DM", "BL", "BH", "OUT")
SUPPLIES = ("VDD", "VSS")


@dataclass
class CouplingReport:
    names: dict                               # extracted net -> schematic net
    pairs: dict                               # (sch_a, sch_b) sorted -> F
    pieces: dict = field(default_factory=dict)   # (sch_a, sch_b) -> [(layer_a, layer_b, box_a, box_b, aF)]
    ext: object = None

    def c(self, a, b) -> float:
        return self.pairs.get(tuple(sorted((a, b))), 0.0)


def schematic_names(ext, lvsdb) -> dict:
    """{extracted net name: schematic net name} through the LVS cross-reference of the top circuit."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    key2sch = {}
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name != ext.top:
            continue
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is None or b is None:
                continue
            key2sch[a.name or f"#{a.cluster_id}"] = b.name or b.expanded_name()
    node_net = {n: nm for nm, rc in ext.nets.items() for n in list(rc.nodes) + list(rc.alias)}
    out = {}
    for dev in ext.devices:
        for tn in dev.order:
            key, node = dev.net_keys.get(tn), dev.terminals.get(tn)
            if key is None or node not in node_net:
                continue
            sch = key2sch.get(key)
            if sch is not None:
                out.setdefault(node_net[node], sch)
    for nm in ext.nets:               # labelled nets keep their label (block pins: same name as the schematic)
        out.setdefault(nm, nm)
    return out


def report_from(ext, trace, names) -> CouplingReport:
    pairs, pieces = {}, {}
    for na, la, ba, nb, lb, bb, af in trace:
        a, b = names.get(na, na), names.get(nb, nb)
        if a == b:
            continue
        if (a, b) != tuple(sorted((a, b))):
            a, b, la, lb, ba, bb = b, a, lb, la, bb, ba
        pairs[(a, b)] = pairs.get((a, b), 0.0) + af * 1e-18
        pieces.setdefault((a, b), []).append((la, lb, ba, bb, af))
    return CouplingReport(names, pairs, pieces, ext)


def run(gds, lvs_netlist, top="amp", run_dir=None):
    """Kit LVS + extraction with the trace hook. Returns (CouplingReport, LvsResult)."""
    from whittle.signoff.lvs import run_lvs
    run_dir = Path(run_dir or Path(gds).parent / "pex_coupling" / top)
    lvs = run_lvs(gds, lvs_netlist, top, run_dir / "lvs")
    if not lvs.lvsdb:
        raise RuntimeError(f"LVS of {gds} wrote no .lvsdb:\n{lvs.report}")
    trace = []
    ext = engine.extract(gds, top, lvsdb=lvs.lvsdb, trace=trace)
    return report_from(ext, trace, schematic_names(ext, lvs.lvsdb)), lvs


def _um(b, dbu=0.001):
    return f"({b.left * dbu:.1f},{b.bottom * dbu:.1f})-({b.right * dbu:.1f},{b.top * dbu:.1f})"


def where(rep: CouplingReport, a, b, top=4, cluster_um=3.0) -> list:
    """Lines: the coupling a-b split by layer pair, and per layer pair the largest places (pieces merged
    when they lie within cluster_um of each other)."""
    key = tuple(sorted((a, b)))
    ps = rep.pieces.get(key, [])
    by_layer = {}
    for la, lb, ba, bb, af in ps:
        by_layer.setdefault((la, lb), []).append((ba + bb, af))
    out = []
    g = int(cluster_um * 1000)
    for (la, lb), items in sorted(by_layer.items(), key=lambda kv: -sum(v for _, v in kv[1])):
        tot = sum(v for _, v in items)
        if tot < 5:          # aF
            continue
        clusters = []     # [box, aF]
        for bx, v in sorted(items, key=lambda t: -t[1]):
            for c in clusters:
                if c[0].enlarged(g, g).overlaps(bx):
                    c[0] = c[0] + bx
                    c[1] += v
                    break
            else:
                clusters.append([db.Box(bx), v])
        clusters.sort(key=lambda c: -c[1])
        locs = ", ".join(f"{v / 1000:.2f} at {_um(bx)}" for bx, v in clusters[:top])
        out.append(f"    {key[0]}:{la} / {key[1]}:{lb}  {tot / 1000:.2f} fF   [{locs}]")
    return out


def print_report(rep: CouplingReport, nets=HOT, min_fF=0.1, detail_fF=0.5, file=None):
    import sys
    f = file or sys.stdout
    nets = [n for n in nets if any(n in k for k in rep.pairs) or n in rep.names.values()]
    w = max(5, max(len(n) for n in nets) + 1)
    print("coupling between the listed nets (fF):", file=f)
    print(" " * w + "".join(f"{n:>{w}}" for n in nets), file=f)
    for a in nets:
        print(f"{a:<{w}}" + "".join(f"{'':>{w}}" if a == b else f"{rep.c(a, b) * 1e15:>{w}.2f}" for b in nets), file=f)
    print("\neach listed net to every other net (fF, >= %g):" % min_fF, file=f)
    for a in nets:
        row = sorted(((b if a == k[0] else k[0], v) for k, v in rep.pairs.items() if a in k
                      for b in [k[1]]), key=lambda t: -t[1])
        row = [(o, v) for o, v in row if v * 1e15 >= min_fF]
        print(f"  {a}: " + ", ".join(f"{o} {v * 1e15:.2f}" for o, v in row), file=f)
    print(f"\nwhere the couplings >= {detail_fF} fF between signal nets come from "
          f"(layer pair, total, largest places in um):", file=f)
    done = set()
    for (a, b), v in sorted(rep.pairs.items(), key=lambda kv: -kv[1]):
        if v * 1e15 < detail_fF or (a not in nets and b not in nets) or a in SUPPLIES or b in SUPPLIES:
            continue
        if (a, b) in done:
            continue
        done.add((a, b))
        print(f"  {a}-{b}: {v * 1e15:.2f} fF", file=f)
        for line in where(rep, a, b):
            print(line, file=f)


def check(rep: CouplingReport, hot=("G1", "F", "X", "VGRF", "A"), lim=1e-15, lim_x=0.3e-15) -> list:
    """The layout targets: every coupling between two hot nets < lim (G1-X, F-X < lim_x), and each hot net
    to any other non-supply net < lim. Returns the violations as text."""
    bad = []
    for (a, b), v in rep.pairs.items():
        if a in SUPPLIES or b in SUPPLIES or not (a in hot or b in hot):
            continue
        l = lim_x if {a, b} in ({"G1", "X"}, {"F", "X"}) else lim
        if v >= l:
            bad.append(f"{a}-{b} {v * 1e15:.2f} fF (limit {l * 1e15:g})")
    return sorted(bad)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("spice")
    ap.add_argument("--top", default="amp")
    ap.add_argument("--run-dir")
    ap.add_argument("--nets", default=",".join(HOT))
    ap.add_argument("--min", type=float, default=0.1)
    ap.add_argument("--detail", type=float, default=0.5)
    a = ap.parse_args(argv)
    rep, lvs = run(a.gds, a.spice, a.top, a.run_dir)
    if not lvs.match:
        print("warning: LVS does not match; names may be partial")
    print_report(rep, a.nets.split(","), a.min, a.detail)
    bad = check(rep)
    print("\ntargets: " + ("met" if not bad else f"{len(bad)} over: " + "; ".join(bad)))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
