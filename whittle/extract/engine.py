"""Our own R and C extraction of the nets of a labelled GDS (klayout.db + numpy).

Model (all coefficients from whittle.extract.coefficients, i.e. the kit's files):
* Connectivity is our own: GatPoly (minus PolyRes bodies) -Cont- Metal1 -Via1- ... -TopVia2- TopMetal2, Vmim
  on TopMetal1; net names from the texts on each metal's text datatype 25 (what the kit LVS reads).
* Resistance: every net polygon on every conductor layer is meshed on its own non-uniform rectilinear grid
  (lines at the polygon's vertices, at every cut, pin and device-terminal edge, and at most MAX_CELL um apart);
  neighbouring cells are joined by sheet-resistance conductances (finite volumes), cuts by RPV per cut. Pins,
  device terminals and the net's substrate/well tie are the external nodes; the mesh is reduced exactly onto
  them (Schur complement), giving a small resistor network per net (R between every pair of external nodes).
* Capacitance (magic extract tech, nominal variant): per conductor area not shielded by any lower conductor ->
  area cap to substrate; area over a lower conductor of another net -> overlap cap to that net (the nearest lower
  layer shields the ones below); every edge -> fringe to substrate, reduced by (2/pi)*atan(s/h) where a same-layer
  shape sits at s < sidehalo in front of it (h = eps_ox / areacap, the layer's height implied by the kit's area
  coefficient); facing edges of different nets on the same layer at s < sidehalo -> k*L/(s+offset), the full
  coefficient per facing pair (magic <= 8.3.678 convention, the one installed here). Gate poly over Activ and the
  TopMetal1/Metal5 overlap inside MIM are the devices' own and not counted. Diffusion outside gates is the lowest
  overlap level (net of its contacts); over an n-well, the substrate share goes to the well's net. Sideoverlap
  (edge to a lower layer) is not modelled.
* Each capacitance is placed where it occurs (the mesh cells it lies on) and moved onto the external nodes with
  the mesh's own voltage-division weights, so a cap near a device lands on that device's node.

Device terminals come from the kit LVS result (.lvsdb): S/D and diode diffusion terminals connect through their
Cont cuts (ContIntActiv RPV each), gates to the poly over the channel, cmim top through its Vmim cuts, cmim bottom
to the Metal5 under MIM, bulk/well terminals to the net's tie node (all its tap contacts)."""
from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as spla

from whittle.extract import coefficients as K

MAX_CELL = 5.0          # um: longest mesh cell (places caps along long wires)
MAX_CUT_LINES = 32      # cuts on one polygon that get their own mesh lines
EPS_OX = 8.854e-3 * 4.1  # fF/um: vacuum permittivity x ITF ER of the oxides (4.1), for the fringe-shield height
POLYRES_GDS = 128
BULK_TERMS = {"B", "W", "BN", "BULK", "SUB"}
DIODE_WELLSIDE = {("dantenna", "A"), ("dpantenna", "C")}


def _safe(s: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


@dataclass
class DeviceRec:
    name: str            # schematic name when LVS cross-references it, else a layout path
    model: str           # kit model (device class) name
    params: dict         # layout parameters as the LVS deck extracted them (um, um2)
    terminals: dict      # terminal name -> node name (set by the engine)
    regions: dict        # terminal name -> db.Region (dbu, top coordinates)
    hint_nets: dict      # terminal name -> LVS net name (top-level name when the net reaches the top)
    order: list          # terminal names in the model's node order
    net_keys: dict = field(default_factory=dict)   # terminal name -> identity of its LVS net (same key = same net)


@dataclass
class NetRC:
    name: str
    nodes: list                      # external node names; nodes[0] carries the net name when it has a pin
    resistors: list = field(default_factory=list)   # (node_a, node_b, ohm)
    cap_ground: dict = field(default_factory=dict)  # node -> F
    r_between: dict = field(default_factory=dict)   # (node_a, node_b) -> effective R (ohm), all node pairs
    warnings: list = field(default_factory=list)
    mesh_nodes: int = 0
    taps: dict = field(default_factory=dict)        # tap node -> centre point (dbu)
    alias: dict = field(default_factory=dict)       # external node -> the node it was shorted onto

    @property
    def c_ground(self) -> float:
        return sum(self.cap_ground.values())


@dataclass
class Extraction:
    top: str
    nets: dict                       # name -> NetRC
    couplings: dict                  # (node_a, node_b) -> F
    devices: list                    # DeviceRec
    cutoff_um: float
    warnings: list = field(default_factory=list)

    def coupling_between(self, net_a: str, net_b: str) -> float:
        na, nb = set(self.nets[net_a].nodes), set(self.nets[net_b].nodes)
        return sum(v for (a, b), v in self.couplings.items() if (a in na and b in nb) or (a in nb and b in na))

    def r(self, net: str, a: str, b: str) -> float:
        rb = self.nets[net].r_between
        return rb.get((a, b), rb.get((b, a), float("nan")))


# ---------------------------------------------------------------------------------------------------------
class _Grid:
    """Non-uniform rectilinear mesh of one polygon (dbu coordinates)."""

    def __init__(self, layer, poly: db.Polygon, xs, ys, first_id):
        self.layer, self.poly = layer, poly
        self.xs, self.ys = np.array(xs, float), np.array(ys, float)
        nx, ny = len(xs) - 1, len(ys) - 1
        cx = (self.xs[:-1] + self.xs[1:]) / 2
        cy = (self.ys[:-1] + self.ys[1:]) / 2
        inside = np.zeros((nx, ny), bool)
        # cell centres tested against the polygon (grid lines include every vertex, so a cell is all in or out)
        if poly.is_box():
            inside[:] = True
        else:
            icx = [int(round(v)) for v in cx]
            for j in range(ny):
                y = int(round(cy[j]))
                for i in range(nx):
                    inside[i, j] = poly.inside(db.Point(icx[i], y))
        self.inside = inside
        self.ids = -np.ones((nx, ny), int)
        n = int(inside.sum())
        self.ids[inside] = np.arange(first_id, first_id + n)
        self.n = n

    def locate(self, x, y):
        i = bisect.bisect_right(self.xs.tolist(), x) - 1
        j = bisect.bisect_right(self.ys.tolist(), y) - 1
        if 0 <= i < len(self.xs) - 1 and 0 <= j < len(self.ys) - 1 and self.inside[i, j]:
            return int(self.ids[i, j])
        return None

    def overlap_weights(self, box: db.Box):
        """(cell ids, overlap areas) of inside cells overlapping box (dbu)."""
        ox = np.clip(np.minimum(self.xs[1:], box.right) - np.maximum(self.xs[:-1], box.left), 0, None)
        oy = np.clip(np.minimum(self.ys[1:], box.top) - np.maximum(self.ys[:-1], box.bottom), 0, None)
        a = np.outer(ox, oy) * self.inside
        idx = np.nonzero(a)
        return self.ids[idx], a[idx]

    def conductances(self, rs):
        """(id_a, id_b, g) between neighbouring inside cells."""
        w = np.diff(self.xs)
        h = np.diff(self.ys)
        out = []
        ins = self.inside
        both = ins[:-1, :] & ins[1:, :]
        ii, jj = np.nonzero(both)
        g = h[jj] / (rs * (w[ii] + w[ii + 1]) / 2)
        out.append((self.ids[ii, jj], self.ids[ii + 1, jj], g))
        both = ins[:, :-1] & ins[:, 1:]
        ii, jj = np.nonzero(both)
        g = w[ii] / (rs * (h[jj] + h[jj + 1]) / 2)
        out.append((self.ids[ii, jj], self.ids[ii, jj + 1], g))
        return out


def _lines(lo, hi, extra, max_cell):
    v = sorted({lo, hi} | {e for e in extra if lo < e < hi})
    out = [v[0]]
    for b in v[1:]:
        a = out[-1]
        n = int(math.ceil((b - a) / max_cell)) if b > a else 1
        for k in range(1, n):
            out.append(a + (b - a) * k / n)
        out.append(b)
    return out


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        p = self.p
        p.setdefault(a, a)
        while p[a] != a:
            p[a] = p[p[a]]
            a = p[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[rb] = ra


# ---------------------------------------------------------------------------------------------------------
class _Layout:
    """The flattened GDS and our own connectivity."""

    def activ_index(self, pt) -> int:
        for k, p in enumerate(self.activ_polys):
            if p.bbox().contains(pt) and p.inside(pt):
                return k
        return -1

    def __init__(self, gds: Path, top: str):
        ly = db.Layout()
        ly.read(str(gds))
        cell = ly.cell(top)
        if cell is None:
            raise ValueError(f"{gds}: no cell {top}")
        # net names and pins come from the top cell's own texts: sub-cell labels name sub-cell nets
        # (the LVS uses them per cell) and would give several top nets the same name once flattened
        top_texts = {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype == K.GDS_TEXT:
                top_texts[li] = [sh.text for sh in cell.shapes(li).each() if sh.is_text()]
        cell.flatten(-1, True)
        for li, texts in top_texts.items():
            shapes = cell.shapes(li)
            for sh in [sh for sh in shapes.each() if sh.is_text()]:
                shapes.erase(sh)
            for t in texts:
                shapes.insert(t)
        self.ly, self.cell, self.dbu = ly, cell, ly.dbu
        self.co = K.load()

        def region(g, d=0):
            li = ly.find_layer(g, d)
            return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()

        def texts(g):
            out = []
            for d in (K.GDS_TEXT,):
                li = ly.find_layer(g, d)
                if li is None:
                    continue
                for sh in cell.shapes(li).each():
                    if sh.is_text():
                        out.append((sh.text.string, sh.text.trans.disp))
            return out

        self.cond = {}
        for name, (g, _, _) in K.CONDUCTORS.items():
            r = region(g).merged()
            if name == "GatPoly":
                r = r - region(POLYRES_GDS)
            self.cond[name] = r
        self.cuts = {name: region(g) for name, (g, _, _, _) in K.CUTS.items()}
        self.cuts["Vmim"] = region(K.VMIM_GDS)
        self.activ = region(K.ACTIV_GDS).merged()
        self.mim = region(K.MIM_GDS).merged()
        # n-wells are conductors of their tie net (through the n+ taps): caps over a well go to that net
        self.nwell = region(K.NWELL_GDS).merged()
        self.ntap = (self.activ & self.nwell) - region(K.PSD_GDS)
        # diffusion outside gates (S/D, taps, diode areas) belongs to the net of its contacts; only for C
        self.activ_sd = self.activ - region(K.CONDUCTORS["GatPoly"][0])
        self.activ_polys = list(self.activ.each())
        self.pins = {name: region(g, K.GDS_PIN) for name, (g, _, _) in K.CONDUCTORS.items()}
        self.texts = {name: texts(g) for name, (g, _, _) in K.CONDUCTORS.items() if name != "GatPoly"}

        # connectivity with KLayout's net extractor on our own layer regions
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        self.l2n = l2n
        lay = {}
        for name, r in list(self.cond.items()) + list(self.cuts.items()):
            l2n.register(r, name)
            lay[name] = r
            l2n.connect(r)
        for cut, (_, lo, hi, _) in K.CUTS.items():
            l2n.connect(lay[cut], lay[lo])
            l2n.connect(lay[cut], lay[hi])
        l2n.connect(lay["Vmim"], lay["TopMetal1"])
        for name, r in (("NWell", self.nwell), ("ntap", self.ntap), (K.DIFF_LAYER, self.activ_sd)):
            l2n.register(r, name)
            lay[name] = r
        l2n.connect(lay["NWell"])
        l2n.connect(lay["NWell"], lay["ntap"])
        l2n.connect(lay["ntap"], lay["Cont"])
        l2n.connect(lay[K.DIFF_LAYER])
        l2n.connect(lay[K.DIFF_LAYER], lay["Cont"])
        self.text_layers = {}
        for name, (g, _, _) in K.CONDUCTORS.items():
            li = ly.find_layer(g, K.GDS_TEXT)
            if li is None or name == "GatPoly":
                continue
            t = db.Texts(cell.begin_shapes_rec(li))
            l2n.register(t, name + "_text")
            l2n.connect(lay[name], t)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())
        self.nets = {}
        k = 0
        for net in self.circuit.each_net():
            nm = net.name.split(",")[0] if net.name else None
            if not nm or nm in self.nets:
                k += 1
                nm = f"n{k}" if not nm else f"{nm}_{k}"
            # merged per conductor layer: one mesh per connected piece (the extractor returns fragments)
            shapes = {name: l2n.shapes_of_net(net, lay[name], True) for name in lay}
            for name in list(self.cond) + ["NWell", K.DIFF_LAYER]:
                shapes[name] = shapes[name].merged()
            if all(r.is_empty() for r in shapes.values()):
                continue
            self.nets[nm] = shapes


# ---------------------------------------------------------------------------------------------------------
def _itrans(t, dbu) -> db.ICplxTrans:
    """A micron-unit DCplxTrans as a database-unit ICplxTrans."""
    return db.ICplxTrans(t.mag, t.angle, t.is_mirror(), db.Vector(round(t.disp.x / dbu), round(t.disp.y / dbu)))


def _split_params(model: str, params: dict, n: int):
    """Parameters of one of n equal parts of a combined device, or None when that is not defined."""
    p = dict(params)
    if "m" in p and abs(p["m"] - n) < 1e-9:        # parallel copies counted by m (diodes, cmim)
        p["m"] = 1
        return p
    if model.startswith("sg13_") and "W" in p:     # MOS fingers: W and the diffusion sums are shared
        for k in ("W", "AS", "AD", "PS", "PD"):
            if k in p:
                p[k] = p[k] / n
        return p
    return None


def _devices_from_lvsdb(lvsdb: Path, top: str, warnings: list | None = None) -> list:
    warnings = [] if warnings is None else warnings
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ly = lvs.internal_layout()
    nl = lvs.netlist()
    xref = lvs.xref()
    dbu = lvs.internal_layout().dbu
    cp_of = {}
    for cp in xref.each_circuit_pair():
        if cp.first() is not None:
            cp_of[cp.first().name] = cp
    out = []

    def walk(circuit, trans, prefix, netmap):
        cp = cp_of.get(circuit.name)
        dev_names, sc_names = {}, {}
        if cp is not None:
            for dp in xref.each_device_pair(cp):
                if dp.first() is not None and dp.second() is not None:
                    dev_names[dp.first().id()] = dp.second().name
            for sp in xref.each_subcircuit_pair(cp):
                if sp.first() is not None and sp.second() is not None:
                    sc_names[sp.first().id()] = sp.second().name
        for d in circuit.each_device():
            cls = d.device_class()
            prim = {}
            nm = prefix + (dev_names.get(d.id()) or f"L{d.id()}")
            regions, hints, keys = {}, {}, {}
            for tdef in cls.terminal_definitions():
                tn = tdef.name
                net = d.net_for_terminal(tdef.id())
                if net is None:
                    hints[tn] = None
                elif net.cluster_id in netmap:
                    hints[tn] = netmap[net.cluster_id]
                else:   # a net inside a sub-circuit that is no pin of it has no top-level name
                    hints[tn] = net.name if not prefix else None
                if net is not None:
                    keys[tn] = hints[tn] or f"{prefix}#{net.cluster_id}"
                per_layer = {}
                if net is not None:
                    for tref in net.each_terminal():
                        if tref.device().id() == d.id() and tref.terminal_id() == tdef.id():
                            for li, reg in lvs.shapes_of_terminal(tref, trans).items():
                                per_layer[li] = per_layer.get(li, db.Region()) + reg
                prim[tdef.id()] = per_layer
                r = db.Region()
                for reg in per_layer.values():
                    r += reg
                regions[tn] = r.merged()
            params = {p.name: d.parameter(p.name) for p in cls.parameter_definitions()}
            order = [t.name for t in cls.terminal_definitions()]
            if cls.name.startswith("sg13_") and set(order) >= {"D", "G", "S", "B"}:
                order = ["D", "G", "S", "B"]
            elif cls.name == "cap_cmim":
                order = ["mim_top", "mim_btm"]
            abstracts = list(d.each_combined_abstract())
            if not abstracts:
                out.append(DeviceRec(nm, cls.name, params, {}, regions, hints, order, keys))
                continue
            # a device the LVS deck combined (fingers, parallel diodes): one instance per physical part, each
            # with its own terminal geometry, so each part's terminals sit where they are in the layout
            n = len(abstracts) + 1
            split = _split_params(cls.name, params, n)
            if split is None:
                warnings.append(f"device {nm}: {n} combined parts kept as one (parameters cannot be split)")
                out.append(DeviceRec(nm, cls.name, params, {}, regions, hints, order, keys))
                continue
            t_dev = _itrans(d.trans, dbu)
            to_local = (trans * t_dev).inverted()
            for k in range(n):
                if k == 0:
                    regs = regions
                else:
                    ref = abstracts[k - 1]
                    cell = ly.cell(ref.device_abstract.cell_index())
                    place = trans * t_dev * _itrans(ref.trans, dbu)
                    regs = {}
                    for tdef in cls.terminal_definitions():
                        other = [r.other_terminal_id for r in d.each_reconnected_terminal_for(tdef.id())
                                 if r.device_index == k]
                        t_abs = other[0] if other else tdef.id()
                        r = db.Region()
                        for li, reg in prim.get(t_abs, {}).items():
                            cand = [sh.polygon for sh in cell.shapes(li).each() if sh.is_polygon() or sh.is_box()]
                            for poly in reg.transformed(to_local).each():
                                c = poly.bbox().center()
                                if cand:
                                    best = min(cand, key=lambda q: q.bbox().center().sq_distance(c))
                                    r.insert(best.transformed(place))
                        regs[tdef.name] = r.merged()
                out.append(DeviceRec(f"{nm}_f{k}", cls.name, dict(split), {}, regs, hints, order, keys))
        for sc in circuit.each_subcircuit():
            sub = sc.circuit_ref()
            sub_map = {}
            for pin in sub.each_pin():
                inner = sub.net_for_pin(pin.id())
                outer = sc.net_for_pin(pin.id())
                if inner is not None and outer is not None:
                    outer_name = netmap.get(outer.cluster_id, outer.name if not prefix else None)
                    if outer_name:
                        sub_map[inner.cluster_id] = outer_name
            sname = sc_names.get(sc.id()) or f"X{sc.id()}"
            walk(sub, trans * _itrans(sc.trans, dbu), prefix + sname + ".", sub_map)

    topc = nl.circuit_by_name(top)
    if topc is None:
        raise ValueError(f"{lvsdb}: no circuit {top}")
    walk(topc, db.ICplxTrans(), "", {})
    return out


# ---------------------------------------------------------------------------------------------------------
def _fringe_fraction(s_um, h_um):
    return (2 / math.pi) * math.atan(max(s_um, 0.0) / h_um)


SPARSE_SHARE = 0.02     # a cap's share on a node below this fraction of its largest share is moved to the rest


def _sparsify(v):
    """Keep a capacitance's distribution over the few nodes that matter (sum preserved), so a net with many
    terminals does not spray every coupling over every node pair."""
    if len(v) <= 2:
        return v
    m = np.abs(v).max()
    if m == 0:
        return v
    w = np.where(np.abs(v) >= SPARSE_SHARE * m, v, 0.0)
    tot = w.sum()
    return w * (v.sum() / tot) if tot else v


def _top1(v):
    w = np.zeros_like(v)
    k = int(np.argmax(np.abs(v)))
    w[k] = v.sum()
    return w


def nearest_tap(rc, point):
    """The tap node of net rc nearest to point (dbu), or None."""
    if not rc.taps:
        return None
    return min(rc.taps, key=lambda t: (rc.taps[t].x - point.x) ** 2 + (rc.taps[t].y - point.y) ** 2)


def extract(gds, top: str, lvsdb=None, nets=None, max_cell_um: float = MAX_CELL, trace=None) -> Extraction:
    """Extract R networks and C of the nets of `top` in `gds`. lvsdb: the kit LVS result for device terminals
    (None: pins only, e.g. test structures). nets: names to keep (default every net). trace: a list that, when
    given, receives one (net_a, layer_a, box_a, net_b, layer_b, box_b, aF) per coupling piece (where each
    coupling comes from; whittle.extract.coupling reads it). The result does not depend on it."""
    L = _Layout(Path(gds), top)
    co, dbu = L.co, L.dbu
    halo_um = co.sidehalo.value
    halo = int(round(halo_um / dbu))
    max_cell = max_cell_um / dbu
    warnings = []
    devices = _devices_from_lvsdb(Path(lvsdb), top, warnings) if lvsdb else []
    layers = list(K.CONDUCTORS)

    # ---- which net each device terminal attaches to, and how --------------------------------------------
    diff_conts = {}   # net -> list of Cont boxes not over poly (diffusion contacts)
    for nm, sh in L.nets.items():
        on_poly = sh["Cont"].interacting(sh["GatPoly"])
        diff_conts[nm] = [p.bbox() for p in (sh["Cont"] - on_poly).each()]
    term_links = {nm: [] for nm in L.nets}      # net -> (node, kind, payload)
    used_conts = {nm: set() for nm in L.nets}
    bulk_links = []
    pending = []      # (device, terminal, hint, node, candidates)
    diff_index = [(b, nm) for nm, boxes in diff_conts.items() for b in boxes]
    for dev in devices:
        for tn in dev.order:
            reg = dev.regions.get(tn, db.Region())
            node = f"{_safe(dev.hint_nets.get(tn) or 'x')}__{_safe(dev.name)}_{tn}"
            hint = dev.hint_nets.get(tn)
            if tn.upper() in BULK_TERMS or tn.lower().endswith("_sub") or (dev.model, tn) in DIODE_WELLSIDE:
                bulk_links.append((dev, tn, hint, "tie"))
                continue
            if reg.is_empty():     # e.g. the inner ends of series devices the LVS deck combined into one
                bulk_links.append((dev, tn, hint, "first"))
                continue
            rb = reg.bbox()
            cands = []
            if dev.model == "cap_cmim":
                for nm, sh in L.nets.items():
                    if tn == "mim_btm":
                        if sh["Metal5"].bbox().overlaps(rb) and not (sh["Metal5"] & reg).is_empty():
                            cands.append((nm, "short", [("Metal5", sh["Metal5"] & reg)], 0))
                    else:
                        hit = [("Vmim", p.bbox()) for p in sh["Vmim"].interacting(reg).each()] \
                            if sh["Vmim"].bbox().overlaps(rb) else []
                        if hit:
                            cands.append((nm, "cut", hit, 0))
            else:
                by_net = {}
                for b, nm in diff_index:
                    if b.overlaps(rb) and not reg.interacting(db.Region(b)).is_empty():
                        by_net.setdefault(nm, []).append(("ContActiv", b))
                for nm, hit in by_net.items():
                    cands.append((nm, "cut", hit, 0))
                if not cands and dev.model.startswith("sg13_") and tn in ("D", "S"):
                    # a MOS source/drain only connects through diffusion: a contact on the same diffusion piece
                    # outside the terminal (its nearest one), or, without any, the diffusion net itself (the
                    # inner joint of a series strip). Metal over the diffusion is no connection.
                    for nm, sh in L.nets.items():
                        if sh[K.DIFF_LAYER].bbox().overlaps(rb) and not (sh[K.DIFF_LAYER] & reg).is_empty():
                            if diff_conts.get(nm):
                                c = rb.center()
                                b = min(diff_conts[nm], key=lambda q: q.center().sq_distance(c))
                                cands.append((nm, "cut", [("ContActiv", b)], 0))
                            else:
                                cands.append((nm, "diff", [], 0))
                elif not cands:
                    for nm, sh in L.nets.items():
                        # the lowest conductor of a net over the terminal is the one that could reach it
                        for li, ln in enumerate(layers):
                            if sh[ln].bbox().overlaps(rb):
                                part = sh[ln] & reg
                                if not part.is_empty():
                                    cands.append((nm, "short", [(ln, part)], 1 + li))
                                    break
            pending.append((dev, tn, hint, node, cands))

    # one pass for the terminals with a single candidate; their LVS nets then decide the ambiguous ones
    mapped = {}
    for dev, tn, hint, node, cands in pending:
        if len(cands) == 1 and dev.net_keys.get(tn):
            mapped.setdefault(dev.net_keys[tn], set()).add(cands[0][0])
    for dev, tn, hint, node, cands in pending:
        if not cands:
            warnings.append(f"device {dev.name} terminal {tn}: no conductor of any net reaches it")
            dev.terminals[tn] = _safe(hint or node)
            continue
        known = mapped.get(dev.net_keys.get(tn), set())
        pick = next((c for c in cands if c[0] == hint), None) or next((c for c in cands if c[0] in known), None)
        if pick is None:
            pick = min(cands, key=lambda c: c[3])      # a contact first, else the lowest conductor
            if len(cands) > 1:
                warnings.append(f"device {dev.name} terminal {tn}: ambiguous ({[c[0] for c in cands]}), "
                                f"took {pick[0]}")
        nm, kind, hit, _ = pick
        if kind == "diff":      # a pure-diffusion net: no mesh, its one node carries the terminals and its C
            dev.terminals[tn] = _safe(nm)
            continue
        node = f"{_safe(nm)}__{_safe(dev.name)}_{tn}"
        dev.terminals[tn] = node
        term_links[nm].append((node, kind, hit))
        if kind == "cut":
            for ln, b in hit:
                if ln == "ContActiv":
                    used_conts[nm].add((b.left, b.bottom, b.right, b.top))

    # ---- per net: mesh, R reduction --------------------------------------------------------------------
    keep = set(nets) if nets else set(L.nets)
    results = {}
    dist = {}   # net -> function(layer, box) -> vector over external nodes
    for nm, sh in L.nets.items():
        if nm not in keep and not (nets is None):
            continue
        rc = NetRC(nm, [])
        uf = _UF()
        taps = {}      # tap node -> centre (dbu): each substrate / well tap is its own node
        grids = {ln: [] for ln in layers}
        # grid lines per layer at pin and terminal areas (cuts need none: each joins the cell under its centre)
        feats = {ln: [] for ln in layers}
        cut_boxes = {ln: [] for ln in layers}
        for cut, (_, lo, hi, _) in list(K.CUTS.items()) + [("Vmim", (0, "TopMetal1", "TopMetal1", ""))]:
            bxs = [p.bbox() for p in sh[cut].each()]
            cut_boxes[lo] += bxs
            if hi != lo:
                cut_boxes[hi] += bxs
        pin_nodes = []   # (name, layer, region)
        for ln in layers:
            if ln == "GatPoly":
                continue
            pr = L.pins[ln] & sh[ln]
            for txt, disp in L.texts[ln]:
                if not sh[ln].interacting(db.Region(db.Box(disp.x - 1, disp.y - 1, disp.x + 1, disp.y + 1))).is_empty():
                    pin_poly = [p for p in pr.each() if p.inside(db.Point(disp.x, disp.y))]
                    reg = db.Region(pin_poly[0]) & sh[ln] if pin_poly else \
                        db.Region(db.Box(disp.x - 1, disp.y - 1, disp.x + 1, disp.y + 1)) & sh[ln]
                    pin_nodes.append((_safe(txt), ln, reg))
                    feats[ln] += [p.bbox() for p in reg.each()]
        for node, kind, hit in term_links.get(nm, []):
            for ln, x in hit:
                if isinstance(x, db.Region) and ln in feats:
                    feats[ln] += [p.bbox() for p in x.each()]
        nid = 0
        for ln in layers:
            for poly in sh[ln].each():
                bb = poly.bbox()
                # every vertex, holes included: a cell straddling a hole edge would be judged by its centre
                # alone and a conductor inside a ring (a tie stripe joined to its guard ring) would vanish
                pts = list(poly.each_point_hull()) + [pt for h in range(poly.holes()) for pt in poly.each_point_hole(h)]
                xs = {pt.x for pt in pts}
                ys = {pt.y for pt in pts}
                for f in feats[ln]:
                    if f.overlaps(bb) or f.touches(bb):
                        xs |= {f.left, f.right}
                        ys |= {f.bottom, f.top}
                # cuts on this polygon: their own grid lines when few; a large array only bounds its area
                # (each cut then joins the cell under its centre), which keeps big plates' meshes small
                mine = [f for f in cut_boxes[ln] if f.inside(bb)]
                if len(mine) <= MAX_CUT_LINES:
                    for f in mine:
                        xs |= {f.left, f.right}
                        ys |= {f.bottom, f.top}
                else:
                    hull = db.Box()
                    for f in mine:
                        hull += f
                    xs |= {hull.left, hull.right}
                    ys |= {hull.bottom, hull.top}
                g = _Grid(ln, poly, _lines(bb.left, bb.right, xs, max_cell), _lines(bb.bottom, bb.top, ys, max_cell), nid)
                nid += g.n
                grids[ln].append(g)
        n_cells = nid
        rc.mesh_nodes = n_cells
        edges = []   # (a, b, g) over ids; external nodes get names (str)

        def locate(ln, x, y):
            for g in grids[ln]:
                c = g.locate(x, y)
                if c is not None:
                    return c
            return None

        def cells_over(ln, reg):
            ids = []
            for p in reg.each():
                b = p.bbox()
                for g in grids[ln]:
                    i, a = g.overlap_weights(b)
                    ids += list(i)
            return ids

        for ln in layers:
            for g in grids[ln]:
                for a, b, cond in g.conductances(co.rs(ln)):
                    edges += list(zip(a.tolist(), b.tolist(), cond.tolist()))
        # cuts between conductor layers
        for cut, (_, lo, hi, _) in K.CUTS.items():
            rv = co.rv(cut)
            for p in sh[cut].each():
                c = p.bbox().center()
                up = locate(hi, c.x, c.y)
                dn = locate(lo, c.x, c.y)
                if up is None:
                    continue
                if dn is None:
                    if cut == "Cont":
                        key = (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                        if key not in used_conts[nm]:      # tap contact -> the node of its tap (Activ piece)
                            k_tap = L.activ_index(c)
                            tap = f"{_safe(nm)}__tap{k_tap}"
                            taps.setdefault(tap, L.activ_polys[k_tap].bbox().center() if k_tap >= 0 else c)
                            edges.append((tap, up, 1 / co.rv("ContActiv")))
                    continue
                edges.append((dn, up, 1 / rv))
        for node, kind, hit in term_links.get(nm, []):
            for ln, x in hit:
                if kind == "cut":
                    up = locate("TopMetal1" if ln == "Vmim" else "Metal1", x.center().x, x.center().y)
                    if up is not None:
                        edges.append((node, up, 1 / co.rv(ln)))
                else:
                    for cid in cells_over(ln, x):
                        uf.union(node, cid)
            uf.find(node)
        for pname, ln, reg in pin_nodes:
            for cid in cells_over(ln, reg):
                uf.union(pname, cid)
            uf.find(pname)
        # merge: a pin node's name wins over a cell id
        ext = []
        for pname, _, _ in pin_nodes:
            if pname not in ext:
                ext.append(pname)
        for node, _, _ in term_links.get(nm, []):
            ext.append(node)
        ext += sorted(taps)
        # representatives
        rep_of_ext = {}
        for e in ext:
            r = uf.find(e)
            rep_of_ext.setdefault(r, e)
        ext_names = []
        for e in ext:
            if rep_of_ext[uf.find(e)] == e and e not in ext_names:
                ext_names.append(e)
        alias = {e: rep_of_ext[uf.find(e)] for e in ext}   # shorted externals share a node
        # node numbering: externals first
        index = {}
        for e in ext_names:
            index[uf.find(e)] = len(index)
        n_ext = len(index)
        for cid in range(n_cells):
            r = uf.find(cid)
            if r not in index:
                index[r] = len(index)
        for a, b, _ in edges:
            for x in (a, b):
                r = uf.find(x)
                if r not in index:
                    index[r] = len(index)
        N = len(index)
        ia = np.array([index[uf.find(a)] for a, _, _ in edges], int)
        ib = np.array([index[uf.find(b)] for _, b, _ in edges], int)
        gv = np.array([c for _, _, c in edges], float)
        keep_e = ia != ib
        ia, ib, gv = ia[keep_e], ib[keep_e], gv[keep_e]
        nI = N - n_ext
        if n_ext == 0:
            W = np.zeros((nI, 0))
            rc.warnings.append("net has no pin and no device terminal: R not extracted, C kept on the net node")
        else:
            W, Gred, floating = _reduce(N, n_ext, ia, ib, gv)
            if floating.any():
                rc.warnings.append(f"{int(floating.sum())} mesh cells not connected to any terminal: "
                                   f"their C goes to {ext_names[0]}")
                W[floating, :] = 0
                W[floating, 0] = 1
            rc.resistors = [(ext_names[i], ext_names[j], 1 / g) for i, j, g in _prune(Gred)]
            # effective two-point resistance between every pair of external nodes
            if n_ext > 1:
                # ground the first node and invert the rest: exact, unlike pinv of a singular Laplacian
                Gp = np.zeros_like(Gred)
                try:
                    Gp[1:, 1:] = np.linalg.inv(Gred[1:, 1:])
                except np.linalg.LinAlgError:
                    Gp = np.linalg.pinv(Gred, rcond=1e-9)
                for i in range(n_ext):
                    for j in range(i + 1, n_ext):
                        rc.r_between[(ext_names[i], ext_names[j])] = float(Gp[i, i] + Gp[j, j] - 2 * Gp[i, j])
        rc.nodes = ext_names if ext_names else [_safe(nm)]
        if n_ext == 0 and any(d.terminals.get(t) == _safe(nm) for d in devices for t in d.order):
            rc.warnings = [w for w in rc.warnings if not w.startswith("net has no pin")]
            rc.warnings.append("diffusion-only net (inner joint of series devices): no R, C on its one node")
        rc.taps = {t: taps[t] for t in taps if t in rc.nodes}
        rc.alias = alias
        cell_row = {}
        for cid in range(n_cells):
            k = index[uf.find(cid)]
            cell_row[cid] = k
        nE = max(n_ext, 1)

        def make_dist(grids=grids, cell_row=cell_row, W=W, n_ext=n_ext, nE=nE, nm=nm, rc=rc):
            def f(ln, box):
                v = np.zeros(nE)
                if n_ext == 0:
                    v[0] = 1
                    return v
                if ln == "NWell":          # a well couples through its nearest tap
                    t = nearest_tap(rc, box.center())
                    v[rc.nodes.index(t) if t else 0] = 1
                    return v
                tot = 0.0
                for g in grids.get(ln, []):
                    ids, a = g.overlap_weights(box.enlarged(1, 1))
                    for cid, w in zip(ids.tolist(), a.tolist()):
                        k = cell_row[cid]
                        v += w * (W[k - n_ext] if k >= n_ext else np.eye(nE)[k])
                        tot += w
                if tot == 0:   # fall back to the nearest cell of the layer (or any layer)
                    c = box.center()
                    best = None
                    for gl in ([ln] if grids.get(ln) else layers):
                        for g in grids.get(gl, []):
                            cx = (g.xs[:-1] + g.xs[1:]) / 2
                            cy = (g.ys[:-1] + g.ys[1:]) / 2
                            d2 = ((cx[:, None] - c.x) ** 2 + (cy[None, :] - c.y) ** 2) + np.where(g.inside, 0, np.inf)
                            i, j = np.unravel_index(np.argmin(d2), d2.shape)
                            if best is None or d2[i, j] < best[0]:
                                best = (d2[i, j], g.ids[i, j])
                    if best is None:
                        v[0] = 1
                        return v
                    k = cell_row[int(best[1])]
                    return _sparsify(W[k - n_ext].copy()) if k >= n_ext else np.eye(nE)[k]
                return _sparsify(v / tot)
            return f
        dist[nm] = make_dist()
        rc.cap_ground = {n: 0.0 for n in rc.nodes}
        results[nm] = rc

    # ---- capacitances --------------------------------------------------------------------------------------
    names = [n for n in L.nets if n in results]
    couplings = {}
    AF = 1e-18

    def add_ground(nm, ln, box, val_af):
        v = dist[nm](ln, box) * val_af * AF
        for node, c in zip(results[nm].nodes, v):
            results[nm].cap_ground[node] += c

    def add_coupling(na, la, ba, nb, lb, bb, val_af):
        # each coupling piece goes whole to the node that carries most of it on either side: spreading it
        # over every node pair fills the simulator's matrix (an op of a 100-device block went from seconds
        # to minutes) for a negligible gain in accuracy
        if trace is not None:
            trace.append((na, la, ba, nb, lb, bb, val_af))
        va = _top1(dist[na](la, ba))
        vb = _top1(dist[nb](lb, bb))
        for i, x in enumerate(va):
            if x == 0:
                continue
            for j, y in enumerate(vb):
                if y == 0:
                    continue
                a, b = results[na].nodes[i], results[nb].nodes[j]
                key = (a, b) if a < b else (b, a)
                couplings[key] = couplings.get(key, 0.0) + x * y * val_af * AF

    wells = [(nw, p) for nw in names for p in L.nets[nw]["NWell"].each()]

    def to_substrate(nm, ln, box, val_af):
        """Cap to what lies under: an n-well (coupling to the well's net, same kit coefficient) or substrate."""
        c = box.center()
        for nw, p in wells:
            if p.bbox().contains(c) and p.inside(c):
                if nw != nm:
                    add_coupling(nm, ln, box, nw, "NWell", box, val_af)
                return
        add_ground(nm, ln, box, val_af)

    all_layer = {ln: L.cond[ln] for ln in layers}
    all_layer[K.DIFF_LAYER] = L.activ_sd
    bboxes = {nm: {ln: L.nets[nm][ln].bbox() for ln in layers + [K.DIFF_LAYER]} for nm in names}
    for k, ln in enumerate(layers):
        area_c = co.area_cap[ln].value
        perim_c = co.fringe_cap[ln].value
        kside, off = co.sidewall[ln][0].value, co.sidewall[ln][1].value
        h_um = EPS_OX / (area_c * 1e-3)
        for nm in names:
            A = L.nets[nm][ln]
            if A.is_empty():
                continue
            if ln == "GatPoly":
                A_par = A - L.activ
                edges = A.edges().outside_part(L.activ)
            else:
                A_par = A
                edges = A.edges()
            # area: walk down the stack
            remaining = A_par
            for lo in layers[:k][::-1] + [K.DIFF_LAYER]:
                ov = remaining & all_layer[lo]
                if ov.is_empty():
                    continue
                cov = co.overlap_cap.get((ln, lo))
                ov_c = ov - L.mim if (ln == "TopMetal1" and lo == "Metal5") else ov
                if cov is not None and not ov_c.is_empty():
                    for nb in names:
                        if nb == nm or not bboxes[nb][lo].overlaps(ov_c.bbox()):
                            continue
                        part = ov_c & L.nets[nb][lo]
                        for p in part.each():
                            add_coupling(nm, ln, p.bbox(), nb, lo, p.bbox(), p.area() * dbu * dbu * cov.value)
                remaining = remaining - all_layer[lo]
            for part in (remaining - L.nwell, remaining & L.nwell):
                for p in part.each():
                    for b in _boxes(p):
                        to_substrate(nm, ln, b, b.area() * dbu * dbu * area_c)
            # fringe, with same-layer shielding: the shielded part of an edge keeps (2/pi) atan(s/h) of it
            pos = []
            for part in (edges.outside_part(L.nwell), edges.inside_part(L.nwell)):
                for e in part.each():
                    pos.append((_edge_box(e), e.length() * dbu * perim_c))
            others = all_layer[ln] - A
            shielded = [(ep.first, ep.distance()) for ep in
                        A.separation_check(others, halo, False, db.Metrics.Projection).each()]
            for ep in A.space_check(halo, False, db.Metrics.Projection).each():   # same-net neighbours
                shielded += [(ep.first, ep.distance()), (ep.second, ep.distance())]
            neg = []
            for e1, dist_dbu in shielded:
                frac = _fringe_fraction(dist_dbu * dbu, h_um)
                for seg in (db.Edges([e1]) & edges).each():   # only where the edge carries fringe at all
                    neg.append((_edge_box(seg), -seg.length() * dbu * perim_c * (1 - frac)))
            tot_pos, tot_neg = sum(v for _, v in pos), -sum(v for _, v in neg)
            scale = min(1.0, tot_pos / tot_neg) if tot_neg > 0 else 1.0   # overlapping neighbours: never below 0
            for b, v in pos:
                to_substrate(nm, ln, b, v)
            for b, v in neg:
                to_substrate(nm, ln, b, v * scale)
            # sidewall coupling to other nets (each pair once: from the lower-ordered net)
            for nb in names:
                if nb <= nm or L.nets[nb][ln].is_empty():
                    continue
                if not bboxes[nb][ln].enlarged(halo, halo).overlaps(bboxes[nm][ln]):
                    continue
                B = L.nets[nb][ln]
                rest = all_layer[ln] - A - B
                for ep in A.separation_check(B, halo, False, db.Metrics.Projection).each():
                    e1, e2 = ep.first, ep.second
                    if _blocked(e1, e2, rest):
                        continue
                    s_um = ep.distance() * dbu
                    l_um = min(e1.length(), e2.length()) * dbu
                    # below the rule spacing k/(s+offset) diverges for negative offsets: never let the
                    # offset more than halve the distance
                    add_coupling(nm, ln, _edge_box(e1), nb, ln, _edge_box(e2), kside * l_um / max(s_um + off, s_um / 2))

    # bulk / well-side terminals: the net's tie node (its tap contacts), else its first node
    for dev, tn, hint, how in bulk_links:
        rc = results.get(hint) if hint else None
        if rc is None:      # an unnamed LVS net: the layout net its other (unambiguous) terminals landed on
            known = mapped.get(dev.net_keys.get(tn), set())
            if len(known) == 1:
                rc = results.get(next(iter(known)))
        if rc is None:
            dev.terminals[tn] = _safe(hint or f"{dev.name}_{tn}")
            warnings.append(f"device {dev.name} terminal {tn}: net {hint} not found in the layout nets")
            continue
        reg = dev.regions.get(tn, db.Region())
        t = nearest_tap(rc, reg.bbox().center()) if (how == "tie" and not reg.is_empty()) else \
            (sorted(rc.taps)[0] if how == "tie" and rc.taps else None)
        dev.terminals[tn] = t or rc.nodes[0]
    # externals shorted together in a mesh share one node: a terminal named after a dropped alias moves to it
    for dev in devices:
        for tn, node in dev.terminals.items():
            for rc in results.values():
                if node in rc.alias and rc.alias[node] != node:
                    dev.terminals[tn] = rc.alias[node]
                    break
    for nm in names:
        rc = results[nm]
        # shielding corrections and the fringe they correct can land on different nodes (or on the well
        # rather than the substrate): a node never keeps a negative C to substrate
        clipped = sum(-c for c in rc.cap_ground.values() if c < 0)
        if clipped > 0:
            rc.cap_ground = {k: max(c, 0.0) for k, c in rc.cap_ground.items()}
            if clipped > 1e-18:
                rc.warnings.append(f"{clipped * 1e18:.3g} aF of negative node C to substrate clipped")
        warnings += [f"net {nm}: {w}" for w in rc.warnings]
    return Extraction(top, results, couplings, devices, halo_um, warnings)


PRUNE_REL = 0.0       # >0 drops reduced-network links weaker than this share of the strongest at both ends


def _prune(Gred):
    """Resistors (i, j, g) of the reduced network worth writing. The Schur complement links every pair of
    external nodes; most links are negligible beside the paths through neighbours and only make the
    simulator's matrix ill-conditioned. Kept: a maximum spanning tree (connectivity is never lost) plus every
    link whose conductance is at least PRUNE_REL of the strongest link at either end. PRUNE_REL is 0 (all kept):
    at 1e-3 the effective R between finger nodes of the ESD cell's PAD net moved by up to 70 % (many weak
    parallel links add up), so the exact network is written."""
    n = len(Gred)
    links = [(i, j, -Gred[i, j]) for i in range(n) for j in range(i + 1, n) if -Gred[i, j] > 0]
    if not links:
        return []
    strongest = np.zeros(n)
    for i, j, g in links:
        strongest[i] = max(strongest[i], g)
        strongest[j] = max(strongest[j], g)
    parent = list(range(n))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    keep = set()
    for i, j, g in sorted(links, key=lambda t: -t[2]):
        ri, rj = find(i), find(j)
        if ri != rj:
            parent[ri] = rj
            keep.add((i, j))
    return [(i, j, g) for i, j, g in links
            if (i, j) in keep or g >= PRUNE_REL * min(strongest[i], strongest[j])]


def _reduce(N, n_ext, ia, ib, gv):
    """Schur complement of the mesh Laplacian onto the first n_ext nodes.
    Returns (W: internal voltages per unit external voltage, Gred: reduced conductance matrix, floating mask)."""
    nI = N - n_ext
    # internal nodes with no conductive path to an external node are left out of the solve
    uf = list(range(N))

    def find(a):
        while uf[a] != a:
            uf[a] = uf[uf[a]]
            a = uf[a]
        return a
    for a, b in zip(ia.tolist(), ib.tolist()):
        ra, rb = find(a), find(b)
        if ra != rb:
            uf[rb] = ra
    roots_ext = {find(i) for i in range(n_ext)}
    floating = np.array([find(n_ext + k) not in roots_ext for k in range(nI)], bool)
    diag = np.bincount(ia, gv, N) + np.bincount(ib, gv, N)
    W = np.zeros((nI, n_ext))
    live = np.nonzero(~floating)[0] + n_ext                    # global ids of solvable internal nodes
    pos = -np.ones(N, int)
    pos[live] = np.arange(len(live))
    # split edges: internal-internal (A), internal-external (B)
    rows, cols, vals = [], [], []
    Bt = np.zeros((len(live), n_ext))
    Gtt = np.zeros((n_ext, n_ext))
    for a, b in ((ia, ib), (ib, ia)):
        ii = (a >= n_ext) & (pos[a] >= 0) & (b >= n_ext) & (pos[b] >= 0)
        rows.append(pos[a[ii]]); cols.append(pos[b[ii]]); vals.append(-gv[ii])
        ie = (a >= n_ext) & (pos[a] >= 0) & (b < n_ext)
        np.add.at(Bt, (pos[a[ie]], b[ie]), -gv[ie])
        ee = (a < n_ext) & (b < n_ext)
        np.add.at(Gtt, (a[ee], b[ee]), -gv[ee])
    Gtt[np.diag_indices(n_ext)] += diag[:n_ext]
    rows, cols, vals = np.concatenate(rows), np.concatenate(cols), np.concatenate(vals)
    d = diag[live]
    nL = len(live)
    if nL:
        # the internal block is a sparse SPD Laplacian: one sparse LU, every external node's column solved
        # with it (a dense solve of a 6000-node mesh, or CG on the ESD cell's pad net, took minutes)
        A = sparse.csc_matrix((np.concatenate([vals, d]), (np.concatenate([rows, np.arange(nL)]),
                                                        np.concatenate([cols, np.arange(nL)]))), shape=(nL, nL))
        X = -spla.splu(A).solve(Bt)
        W[live - n_ext] = X
    # Gred = Gtt + G_TI W  (G_TI = Bt^T)
    Gred = Gtt + Bt.T @ W[live - n_ext] if nL else Gtt
    return W, Gred, floating


def _boxes(p: db.Polygon):
    if p.is_box():
        return [p.bbox()]
    return [q.bbox() for q in p.decompose_trapezoids(db.Polygon.TD_htrapezoids)] if p.is_rectilinear() else [p.bbox()]


def _edge_box(e: db.Edge) -> db.Box:
    return db.Box(min(e.p1.x, e.p2.x), min(e.p1.y, e.p2.y), max(e.p1.x, e.p2.x), max(e.p1.y, e.p2.y))


def _blocked(e1, e2, rest: db.Region) -> bool:
    """True when a third shape lies between the two facing edges (then they do not couple directly)."""
    box = _edge_box(e1) + _edge_box(e2)
    between = rest & db.Region(box.enlarged(-1, -1)) if box.width() > 2 and box.height() > 2 else db.Region()
    return not between.is_empty()


def connectivity_mismatches(ext: Extraction) -> list:
    """Device terminals whose extracted net differs from their kit-LVS net. Nets are compared as partitions of
    the device terminals (names and R sub-nodes ignored): two terminals must share an extracted net exactly when
    they share an LVS net. Empty list = same connectivity."""
    node_net = {n: nm for nm, rc in ext.nets.items() for n in list(rc.nodes) + list(rc.alias)}
    lvs_of, ext_of = {}, {}
    for dev in ext.devices:
        for tn in dev.order:
            key = dev.net_keys.get(tn)
            if key is None:
                continue
            node = dev.terminals.get(tn)
            lvs_of[(dev.name, tn)] = key
            ext_of[(dev.name, tn)] = node_net.get(node, f"<unmeshed {node}>")
    out = []
    first_ext, first_lvs = {}, {}
    for t in lvs_of:        # a bijection between LVS nets and extracted nets over the terminals
        le, ee = lvs_of[t], ext_of[t]
        if first_lvs.setdefault(le, (ee, t))[0] != ee:
            o = first_lvs[le][1]
            out.append(f"{t[0]}.{t[1]} on extracted net {ee} but {o[0]}.{o[1]} (same LVS net {le}) on {first_lvs[le][0]}")
        if first_ext.setdefault(ee, (le, t))[0] != le:
            o = first_ext[ee][1]
            out.append(f"{t[0]}.{t[1]} (LVS net {le}) shares extracted net {ee} with {o[0]}.{o[1]} (LVS net {first_ext[ee][0]})")
    return out
