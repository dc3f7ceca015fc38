"""The amplifier layout, generated from its Circuit (devices, nets, sizes, roles).

Floor plan (y up), four device rows around one routing channel (FOLD = True):
    outer PMOS row (taps down to the VDD rail, gate bars up; gate escapes along the top edge)
    VDD rail (Metal1, pin VDD), shared by the ntap rows of both PMOS rows
    inner PMOS row (mirrored: taps up, gate bars down toward the channel)
    channel: one Metal3 track per net (nets with disjoint spans share a track); the bias
             resistor RB lies folded under the tracks; the cmim caps sit over the channel
             (Metal5/TM1); optionally (SHIELD_HOT_NETS, off) the hot nets' tracks form a group
             at its bottom with VDD shield segments between them
    inner NMOS row (taps down, gate bars up toward the channel)
    VSS rail (Metal1, pin VSS), shared by the ptap rows of both NMOS rows
    outer NMOS row (mirrored: taps up, gate bars down; gate escapes along the bottom edge)
Each kind's devices are shared between its two rows by role groups (matched devices stay
together) so that the wider row is as narrow as possible (_split).
Every device pin reaches the channel by one vertical stub: Metal2 from the inner NMOS row, Metal4
from both PMOS rows; the outer NMOS row crosses the inner one on Metal4 and turns to Metal2 just
below the channel where it can (else Metal4 through the channel). A stub lands with a via on its
net's track. Stub positions are chosen greedily against every shape already drawn (per metal, with
the kit spacing); a device whose stubs find no room gets a wider slot and the plan is redrawn, so
any netlist the designer hands over routes without edits. Stubs of hot nets keep apart from other
signal stubs (space and a sidewall-coupling budget); the search is run for a few settings of these
(TUNINGS) and the least coupled plan within AREA_TARGET is drawn (see the coupling constants below;
whittle.extract.coupling measures the result).
Compact device forms: a run of equal series MOS (one gate, one body, private inner nodes, e.g. the
MRX chain) is one serpentine under one gate (chain_prim); every other device is drawn with the
ng fingers of w/ng the netlist carries (split once by whittle.sizing.amp.finger_split, so the
extracted finger widths are the schematic's); RB's bodies share one SalBlock.
Matched devices (input pairs, loads, mirrors) are placed side by side, mirror-symmetric about
their pair centre. Pins: INP, INN on Metal3 at the left edge, OUT on Metal3 at the right edge,
VDD/VSS on the rails.

draw(variant, circuit, gds_path, **faults): faults are planted-fault switches for the tests:
  short_out_vdd=True   OUT track tied to the VDD track (LVS must fail)
  open_net="X"         the first stub of net X left out (that pin floats; LVS must fail)
  missize="MON"        that device drawn at half its width (LVS must fail)
  spacing_cut=True     one Metal3 shape 0.10 um from a track (DRC M3.b must fire)"""
from __future__ import annotations

import functools
import math
from pathlib import Path

import klayout.db as db

from whittle.layout.cell import Primitive, add_boundary, label_net, place
from whittle.layout.cell import draw as paint
from whittle.layout.layers import (CNT, box, new_layout, snap, um2dbu, via_rules)
from whittle.layout.cap import cmim
from whittle.layout.mos import mos
from whittle.layout.stacks import add_tie as _add_tie, chain_prim, diode_chain_prim, narrow_mos
from whittle.layout.res import SEG_GAP
from whittle.layout.route import pad_size, via_stack, wire
from whittle.netlist.circuit import Circuit
from whittle.sizing.amp import MAX_FINGER as _MAX_FINGER

PITCH = 600          # stub and track pitch: a 0.38 landing pad + 0.21 space, on the 5 nm grid
PAD = 380            # Metal2..4 landing pad of a single-cut stack (min area 0.144 um2)
STUB_W = PAD         # stub as wide as its pads: no notches
TRACK_W = 200        # Metal3 track (Mn.a); its via pads are flat bars along it, so tracks sit closer
TRACK_PITCH = 500    # track pad 0.29 high + Mn.b to the next track's pad at the same x
TRACK_PAD = (500, 290)   # Metal3 pad of a track via: 0.19 cut + 0.05 on every side, Mn.d area
GAP = 1000           # between device cells: room for a source escape stack and its stub
FOLD = True          # four device rows (two per kind) around the one channel
SMALL_GAP = 400
FAR_REACH = 900      # last resort before a wider slot: a stub this far beside its cell
REACH = 400          # a gate or drain stub may stand this far beside its cell (its bar / strap extended)      # after a cell whose source is on the row rail (no escape) and between same-well cells
ESC = 450            # gate escape: stack centre below/above the gate bar edge
ZONE = 1100          # escape zone between a row edge and the track band
RAIL_W = 600        # VDD / VSS rail width (Metal1)
RAIL_GAP = 250       # rail to the tie rows it does not own
MIN_SLOT = 3 * PITCH    # a cell narrower than this gets a wider slot: room for its G, D stubs
RB_GAP = 200         # poly space between RB bodies under one shared SalBlock (Gat.b 0.18)
MAX_FINGER = {k: round(v * 1e9) for k, v in _MAX_FINGER.items()}   # nm; the split is the sizing's

# ---- coupling. Hot nets: those whose coupling to other signal nets costs phase margin (high
# impedance, inside the compensation loops): both plates of the compensation caps and the Rf gate.
# Their tracks form a group at the bottom of the band (hot rows 0, 2, 4, ..., VDD shield segments on
# the odd rows between them where a hot track has another track on the far side, the VDD track on
# top of the group); their stubs keep apart from other signal stubs; devices joining a hot net to
# another signal net get short drain strips; the caps go where their plates cover few hot stubs.
SUPPLIES = ("VDD", "VSS")
SHIELD_HOT_NETS = False             # see _layout: the shields' supply capacitance costs more than they save
HOT_CAP_ROLES = ("comp_",)          # compensation caps: the nets of both plates
HOT_GATE_ROLES = ("booster_rf",)    # the floating Rf device: its gate (replica) net
# hot stub rules, (Metal2 space, Metal4 space, budget): least space between a hot stub and another
# signal stub (nm), and most sidewall coupling of a hot stub to one other net's stubs (aF, over the
# length both surely run side by side). The greedy router's result (slot widening) depends on them
# chaotically, so draw() tries each and keeps the least coupled plan below AREA_TARGET.
TUNINGS = [(400, 900, 500), (400, 800, 500), (800, 900, 500), (700, 900, 500), (800, 800, 500)]
AREA_TARGET = 2975e6                # nm2 (the amp_area limit is 3000 um2)
PAIR_BUDGET = 100000                # aF: all stubs of a hot net and another net together (off)
HOT_SIDEWALL = {"Metal2": (40.981, -0.033), "Metal4": (49.526, 0.004)}   # kit sidewall k (aF/um), offset (um)
HOT_REACH = 8000                    # nm: beyond this no sidewall coupling (the kit's side halo)
HOT_SEP = 400                       # nm: extra Metal1 room between terminals of such devices ...
FORCE_SEP = False                   # ... only where it does not make the row taller
HOT_D_CUTS = 2                      # contacts per drain strip of devices joining a hot drain/source pair
HOT_ROW_GAP = 4000                  # hot nets on one row: this far apart end to end
HOT_GAP = 1000                      # other nets' tracks sharing a row with a hot track end this far from it
SHIELD_EXT = 1000                   # shield segments reach this far past what they guard
CAP_VIA_X = 1430                    # cap's TopVia1 stack to the MIM edge: its TopMetal1 pad clear of the Metal5 rim
CAP_HOT_GAP = 8000                  # between caps of different hot nets (the sidewall cut-off)
PLATE_AF_PER_UM = 25                # a 0.38 um Metal4 stub under a Metal5 plate (kit M5/M4 overlap)
CAP_HOT_GROWTH = 3                  # cap placement: a hot net's track length counts this much more
CAP_UNDER_W = 1                     # cap placement: cost of 1 nm of Metal4 under a plate, in nm of track ...
CAP_UNDER_HOT = 4                   # ... times this where a hot net is involved (else not counted)
# high-impedance nets of the compensation and booster loops (the Cm/Cf plates A and F, the booster
# output G1, the Rf gate VGRF, the booster load node X and tail TA): no two of them on neighbouring
# channel tracks. Measured, highcap 1.71 nF extracted: 7 fF A-G1 over 35 um of neighbouring Metal3
# tracks cost 60 -> 47 deg, 3.2 fF X-TA 67 -> 47 deg.
APART_NETS = ("A", "G1", "F", "VGRF", "X", "TA")
# critical pairs: the feedback cap's nets against the output stage's nets (every load class: highcap,
# 1 nF, extracted: 0.67 fF F-BL and 0.21 fF F-MID under the Cf plate cost 36 -> 75 deg)
CRIT_CAP_ROLES = ("comp_cf",)
CRIT_PAIR_ROLES = ("booster_pair",)
CRIT_OUT_ROLES = ("stage2", "stage2_source", "output_levelshift")
CRIT_BUDGET = 40                    # aF: stubs of a critical pair, all together (upper-bound lengths)
CRIT_UNDER_W = 50                   # cap placement: weight of output-stage shapes under the Cf plate


def crit_nets(circuit, hot):
    """(the feedback cap's nets, the output stage's nets): a few tenths of a fF between the two
    groups make a second loop that costs most of the phase margin at light load (measured:
    0.5 fF F-BH, lowcap, 0.1 nF: 57 -> 15 deg), so they keep much further apart than other pairs."""
    a = {n for d in circuit.devices if d.kind == "cmim" and d.role in CRIT_CAP_ROLES for n in d.nodes}
    b = {n for d in circuit.devices if d.role in CRIT_OUT_ROLES for n in (d.nodes[0], d.nodes[2])}
    return a - set(SUPPLIES), b - set(SUPPLIES) - set(hot)


def pair_inner_nets(circuit):
    """The inner nodes of the composite-cascode input pairs (the bottom device's drain = the top one's
    source, used by nothing else): high-impedance nodes at the booster's input, so any coupling from the
    output stage closes a loop around the whole amplifier (measured: 2.3 fF AN-BH, highcap, 1 nF, made
    the extracted amplifier unstable; without it 58.5 deg). They keep apart from the output stage at
    every load class."""
    use = {}
    for d in circuit.devices:
        for n in d.nodes:
            use.setdefault(n, set()).add(d.role)
    return {n for d in circuit.devices if d.role in CRIT_PAIR_ROLES for n in (d.nodes[0], d.nodes[2])
            if use.get(n) == {d.role} and n not in circuit.pins} - set(SUPPLIES)


def hot_nets(circuit):
    out = []
    for d in circuit.devices:
        if d.kind == "cmim" and d.role.startswith(HOT_CAP_ROLES):
            cand = d.nodes
        elif d.role in HOT_GATE_ROLES:
            cand = (d.nodes[1],)
        else:
            continue
        for n in cand:
            if n not in out and n not in SUPPLIES:
                out.append(n)
    # the input pairs' inner nodes: coupling into them closes a loop around the whole amplifier
    out += sorted(n for n in pair_inner_nets(circuit) if n not in out)
    return out


# roles kept in one row side by side (the Rf device beside its replica: matched, and the hot nets
# F, VGRF, A stay short)
BIND_ROLES = [("clamp_a", "replica_rf", "booster_rf", "booster_rf_bypass")]

# placement order by role (left to right); matched groups are kept adjacent
NMOS_ORDER = ["bias_startup", "bias_nmirror", "bias_degenerated", "bias_cascode", "booster_tail", "main_tail", "main_pair",
              "booster_pair", "booster_sink", "replica_m2", "clamp_a", "replica_rf", "replica_rf_leak", "booster_rf",
              "booster_rf_bypass", "rm_mirror", "stage2", "output_levelshift", "output"]
PMOS_ORDER = ["bias_pmirror", "main_dc_resistor", "main_load", "booster_load", "booster_gmb_limit",
              "booster_gmb", "rm_tail", "rm_pair", "replica_source", "stage2_source", "output_levelshift",
              "output"]


# --------------------------------------------------------------------------------------------
# devices
def device_prim(d, ly, scale=1.0, sep=(0, 0), d_cuts=None) -> Primitive:
    """The drawn MOS for Circuit device d: exactly the fingers the netlist carries (w total over
    ng*m equal fingers, split once by whittle.sizing.amp.finger_split), so the extracted devices have
    the schematic's finger width. scale (a fault option) shrinks every finger."""
    p = d.params
    if p.get("dchain"):
        return diode_chain_prim(d.kind, round(p["w"] * 1e9 * scale / 5) * 5 / 1000, p["l"] * 1e6, p["dchain"],
                                f"dev_{d.name}", ly)
    if p.get("chain"):
        return chain_prim(d.kind, round(p["w"] * 1e9 * scale / 5) * 5 / 1000, p["l"] * 1e6, p["chain"],
                          f"dev_{d.name}", ly)
    m = p.get("m", 1)
    ng = p.get("ng", 1) * m
    wtot0 = round(p["w"] * 1e9 * m)
    if wtot0 % (5 * ng):
        raise ValueError(f"{d.name}: w*m = {wtot0} nm does not cut into {ng} fingers on the 5 nm grid "
                         f"(split it with whittle.sizing.amp.finger_split)")
    wf = max(150, round(wtot0 / ng * scale / 5) * 5)        # nm per finger
    wtot = wf * ng
    if wf > MAX_FINGER[d.kind]:
        raise ValueError(f"{d.name}: finger {wf} nm wider than {MAX_FINGER[d.kind]} nm")
    lum = p["l"] * 1e6
    name = f"dev_{d.name}" + ("_s" if any(sep) or d_cuts else "")
    if wf < 300:
        return narrow_mos(d.kind, wtot / 1000, lum, ng, name, ly, sep_bus=2 * sep[0], sep_gate=2 * sep[1])
    pr = mos(d.kind, wtot / 1000, lum, ng, name=name, ly=ly, labels=False, tap=False, sep_bus=sep[0],
             sep_gate=sep[1], d_cuts=d_cuts)
    _add_tie(pr, d.kind)
    return pr


# --------------------------------------------------------------------------------------------
# routing bookkeeping
class Obstacles:
    """Shapes per metal with their nets; a candidate is legal if it keeps min space to every
    shape of another net. Shapes are binned by x for speed."""
    BIN = 2000

    def __init__(self):
        self.shapes = {}
        self._bins = {}

    def add(self, metal, b, net):
        self.shapes.setdefault(metal, []).append((b, net))
        bins = self._bins.setdefault(metal, {})
        for k in range(b.left // self.BIN, b.right // self.BIN + 1):
            bins.setdefault(k, []).append((b, net))

    def drop(self, metal, net, where):
        """Remove the shapes of `net` on `metal` (all of them lie in the box `where`)."""
        self.shapes[metal] = [(b, n) for b, n in self.shapes.get(metal, []) if n != net]
        bins = self._bins.get(metal, {})
        for k in range(where.left // self.BIN, where.right // self.BIN + 1):
            if k in bins:
                bins[k] = [(b, n) for b, n in bins[k] if n != net]

    def free(self, metal, b, net, space=None, own=None):
        sp = space if space is not None else (180 if metal == "Metal1" else 240)   # Mn.e: wide, long runs
        g = b.enlarged(sp, sp)
        bins = self._bins.get(metal, {})
        seen = set()
        for k in range(g.left // self.BIN, g.right // self.BIN + 1):
            for o, n in bins.get(k, ()):
                if n == own or not g.overlaps(o):
                    continue
                if id(o) in seen:
                    continue
                seen.add(id(o))
                if n != net or not b.touches(o):   # same net: touch (merge) or keep the space
                    return False
        return True


@functools.lru_cache(maxsize=None)
def _pad_size(m, below, above):
    return pad_size(m, below, above)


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
        s = _pad_size(m, below, above)
        x0, y0 = snap(x - s / 2, up=False), snap(y - s / 2, up=False)
        out[m] = box(x0, y0, x0 + s, y0 + s)
    return out


class Stub:
    def __init__(self, net, x, y_pin, side, metal, m_pin, extra=None, key=""):
        self.net, self.x, self.y_pin, self.side, self.metal, self.m_pin = net, x, y_pin, side, metal, m_pin
        self.extra = extra or []    # (metal, box) drawn with the stub (escape strips)
        self.key = key
        self.y_turn = None          # set: Metal4 from the pin to y_turn, then Metal2 to the track


# --------------------------------------------------------------------------------------------
def _series_chains(circuit, min_len=3):
    """Runs of >= min_len MOS of one role, kind, W, L, gate and body, m = 1, each source being the
    next one's drain and that node used by nothing else: drawn as one serpentine (chain_prim)."""
    use = {}
    for d in circuit.devices:
        for nd in d.nodes:
            use[nd] = use.get(nd, 0) + 1
    key = lambda d: (d.role, d.kind, d.params["w"], d.params["l"], d.nodes[1], d.nodes[3])
    mos = [d for d in circuit.devices if d.kind in ("nmos", "pmos") and d.params.get("m", 1) == 1
           and d.params.get("ng", 1) == 1]
    by_drain = {}
    for d in mos:
        by_drain.setdefault((key(d), d.nodes[0]), []).append(d)
    nxt = {}
    for d in mos:
        s = d.nodes[2]
        cand = by_drain.get((key(d), s), [])
        if len(cand) == 1 and use[s] == 2 and s not in circuit.pins and cand[0] is not d:
            nxt[d.name] = cand[0]
    return _walk(mos, nxt, min_len, 64)


def _walk(devs, nxt, min_len, longest):
    """Chains from the links nxt {device name: next device}: each from a device nothing links to, at most
    `longest` long, kept if at least min_len. Returns (chains, names of their devices)."""
    heads = sorted(set(nxt) - {d.name for d in nxt.values()})
    byname = {d.name: d for d in devs}
    chains, in_chain = [], set()
    for h in heads:
        ch = [byname[h]]
        while ch[-1].name in nxt and len(ch) < longest:
            ch.append(nxt[ch[-1].name])
        if len(ch) >= min_len:
            chains.append(ch)
            in_chain |= {d.name for d in ch}
    return chains, in_chain


def _diode_chains(circuit, min_len=2):
    """Runs of >= min_len diode-connected MOS (gate = drain) of one role, kind, W, L and body, m = ng = 1,
    each source being the next one's drain and that node used by nothing else (three terminals: the
    source before, the next drain and gate): drawn as one dogbone (diode_chain_prim)."""
    use = {}
    for d in circuit.devices:
        for nd in d.nodes:
            use[nd] = use.get(nd, 0) + 1
    key = lambda d: (d.role, d.kind, d.params["w"], d.params["l"], d.nodes[3])
    dio = [d for d in circuit.devices if d.kind in ("nmos", "pmos") and d.params.get("m", 1) == 1
           and d.params.get("ng", 1) == 1 and d.nodes[0] == d.nodes[1]]
    by_drain = {(key(d), d.nodes[0]): d for d in dio}
    nxt = {}
    for d in dio:
        s = d.nodes[2]
        c = by_drain.get((key(d), s))
        if c is not None and c is not d and use[s] == 3 and s not in circuit.pins:
            nxt[d.name] = c
    return _walk(dio, nxt, min_len, 16)


def chain_members(circuit) -> dict:
    """{layout name of a chain (as layout_devices names it): its netlist devices, drain end first}."""
    chains, _ = _series_chains(circuit)
    dchains, _ = _diode_chains(circuit)
    return {f"{ch[0].name}_{ch[-1].name}": [d.name for d in ch] for ch in chains + dchains}


def layout_devices(circuit):
    """The MOS devices as drawn: each netlist device as it is (its ng fingers of w/ng, decided by
    whittle.sizing.amp.finger_split), except runs of equal series devices, drawn as one serpentine
    (name <first>_<last>, param chain = length), and runs of equal series diodes, drawn on one dogbone
    (name <first>_<last>, param dchain = length)."""
    from dataclasses import replace
    out = []
    chains, in_chain = _series_chains(circuit)
    for ch in chains:
        a, z = ch[0], ch[-1]
        out.append(replace(a, name=f"{a.name}_{z.name}", nodes=(a.nodes[0], a.nodes[1], z.nodes[2], a.nodes[3]),
                           params=dict(a.params, chain=len(ch))))
    dchains, in_dchain = _diode_chains(circuit)
    for ch in dchains:
        a, z = ch[0], ch[-1]
        out.append(replace(a, name=f"{a.name}_{z.name}", nodes=(a.nodes[0], a.nodes[1], z.nodes[2], a.nodes[3]),
                           params=dict(a.params, dchain=len(ch))))
    for d in circuit.devices:
        if d.name in in_chain or d.name in in_dchain or d.kind not in ("nmos", "pmos"):
            continue
        out.append(d)
    return out


def _rows(circuit):
    """(nmos devices, pmos devices) in placement order by role; unknown roles go to the end.
    Matched quads (composite-cascode pairs / loads: roles *pair, *load with 4 devices) are placed
    mirror-symmetric T B | B T so both halves see the same surroundings."""
    def order(kind, roles):
        devs = [d for d in layout_devices(circuit) if d.kind == kind]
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


class StubError(RuntimeError):
    def __init__(self, msg, key):
        super().__init__(msg)
        self.key = key


class Router:
    def __init__(self, ly, top, yb0, yb1, hot=(), far=None, group_top=None):
        self.ly, self.top, self.yb0, self.yb1 = ly, top, yb0, yb1
        self.obs = Obstacles()
        self.stubs = []
        self.y_turn = None
        self.pin_vias = []      # (x, y, net) of the pin-end stacks: same-net stacks must not crowd
        self.hot = set(hot)     # coupling-sensitive nets: their stubs keep apart from other signal stubs
        self.tune = TUNINGS[0]
        self.far = far or {}    # net -> y of its track when known before routing (the shielded group)
        self.group_top = group_top   # y above the shielded group: other nets' top-side stubs end there
        self.long = {}          # metal -> [(box, net)]: stub bodies (the long verticals)
        self.pair_sum = {}      # {net, net}: sidewall estimate (aF) of the stubs accepted so far
        self.crit = set()       # {net, net}: critical pairs (a tiny budget)
        self._accept = {}

    def y_far(self, net, side):
        if net in self.far:
            return self.far[net]
        if side in ("bot", "bot2"):
            return self.yb1
        return self.group_top if self.group_top is not None else self.yb0

    def hot_clear(self, metal, b, net, lb):
        """A stub body keeps its space (per metal) from every other signal net's stub body when either
        of the two nets is hot (supplies are shields and exempt), and their sidewall coupling estimate
        over the length both surely run side by side stays within the budget. lb: the part of the body
        that surely exists (a hot net's stub ends on its known track; another stub at least reaches the
        band)."""
        sp = {"Metal2": self.tune[0], "Metal4": self.tune[1]}.get(metal)
        if not sp or net in SUPPLIES:
            return True
        k, off = HOT_SIDEWALL[metal]
        g = b.enlarged(HOT_REACH, 0)
        per_net = {}
        for o, n, o_lb in self.long.get(metal, []):
            if n == net or n in SUPPLIES or not (net in self.hot or n in self.hot):
                continue
            if min(b.top, o.top) - max(b.bottom, o.bottom) <= 0 or not g.overlaps(o):
                continue
            s_ = max(o.left - b.right, b.left - o.right)
            if s_ < sp:
                return False
            crit = frozenset((net, n)) in self.crit
            if crit:       # a critical pair: the whole possible overlap, a small budget
                ln = min(b.top, o.top) - max(b.bottom, o.bottom)
                lim_one = lim_all = CRIT_BUDGET
            else:
                ln = min(lb.top, o_lb.top) - max(lb.bottom, o_lb.bottom)
                lim_one, lim_all = self.tune[2], PAIR_BUDGET
            s_um = s_ / 1000
            if ln > 0:
                per_net[n] = per_net.get(n, 0.0) + k * ln / 1000 / max(s_um + off, s_um / 2)
                # summed over the other net's stubs, and over all stubs of the two nets
                if per_net[n] > lim_one or per_net[n] + self.pair_sum.get(frozenset((net, n)), 0.0) > lim_all:
                    return False
        self._accept = per_net
        return True

    def lower_bound(self, b, net, side, exact):
        if exact or net in self.far:
            return b
        if side in ("bot", "bot2", "rb"):
            # up to the top of the hot group: beside a hot stub this is never more than the truth,
            # since the hot stub ends in the group
            y = self.group_top if self.group_top is not None else self.yb0
            return box(b.left, b.bottom, b.right, max(b.bottom, min(b.top, y)))
        return box(b.left, min(b.top, max(b.bottom, self.yb1)), b.right, b.top)

    def stub(self, net, side, m_pin, y_pin, cand, extra_fn=None, key="", metal=None, own=None):
        """Claim a vertical stub at the first free x in cand: pads of the stack at the pin, the
        stub over the whole band (it is trimmed to its track later), and any escape shapes.
        Inner rows: Metal2 up from 'bot', Metal4 down from 'top'. Outer rows cross the inner row
        on Metal4; from 'bot2' the stub preferably turns to Metal2 in the zone below the band
        (y_turn), so that Metal4 columns in the band stay free for the PMOS rows."""
        metal = metal or ("Metal2" if side == "bot" else "Metal4")
        y_far = self.y_far(net, side)
        forms = [(metal, None)]
        if side == "bot2" and self.y_turn is not None and metal == "Metal4":
            forms.insert(0, ("Metal4", self.y_turn))
        if side == "bot" and metal == "Metal2" and self.y_turn is not None:
            forms.append(("Metal4", None))      # crowded inner row: cross the band on Metal4
        for metal_, y_turn in forms:
            for x in cand:
                extra = extra_fn(x) if extra_fn else []
                pads = _pads(x, y_pin, m_pin, metal_)
                if key.startswith("rail."):
                    pads.pop(m_pin)          # the pin-metal pad lies inside the rail itself
                if y_turn is None:
                    sb = [(metal_, box(x - PAD // 2, min(y_pin, y_far) - PAD // 2, x + PAD // 2,
                                       max(y_pin, y_far) + PAD // 2))]
                else:
                    sb = [(metal_, box(x - PAD // 2, y_pin - PAD // 2, x + PAD // 2, y_turn + PAD // 2)),
                          ("Metal2", box(x - PAD // 2, y_turn - PAD // 2, x + PAD // 2, y_far + PAD // 2))]
                    sb += list(_pads(x, y_turn, "Metal2", metal_).items())
                checks = list(pads.items()) + sb + extra
                crowded = any(n == net and yy == y_pin and 0 < abs(xx - x) < PITCH for xx, yy, n in self.pin_vias)
                lbs = [self.lower_bound(b, net, side, y_turn is not None and i == 0) for i, (m, b) in enumerate(sb)]
                if not crowded and all(self.obs.free(m, b, net, own=own) for m, b in checks) and \
                        all(self.hot_clear(m, b, net, lb) for (m, b), lb in zip(sb, lbs)):
                    self.pin_vias.append((x, y_pin, net))
                    for m, b in checks:
                        self.obs.add(m, b, net)
                    for (m, b), lb in zip(sb, lbs):
                        self.long.setdefault(m, []).append((b, net, lb))
                    for m, b in sb:          # the accepted bodies' coupling estimates, per net pair
                        self._accept = {}
                        self.hot_clear(m, b, net, lbs[sb.index((m, b))])
                        for n, v in self._accept.items():
                            self.pair_sum[frozenset((net, n))] = self.pair_sum.get(frozenset((net, n)), 0.0) + v
                    s = Stub(net, x, y_pin, side, metal_, m_pin, extra, key)
                    s.y_turn = y_turn
                    self.stubs.append(s)
                    return s
        import os
        if os.environ.get("AMP_DEBUG"):
            for x in cand[:int(os.environ.get("AMP_DEBUG_N", "3"))]:
                extra = extra_fn(x) if extra_fn else []
                pads = _pads(x, y_pin, m_pin, metal)
                sb = box(x - PAD // 2, min(y_pin, y_far) - PAD // 2, x + PAD // 2, max(y_pin, y_far) + PAD // 2)
                for m, b in list(pads.items()) + [(metal, sb)] + extra:
                    g = b.enlarged(210, 210)
                    print(x, m, b, [(o, n) for o, n in self.obs.shapes.get(m, []) if n != net and g.overlaps(o)][:3])
        raise StubError(f"amp layout: no legal stub position for {key} (net {net})", key)


def _split(row, width, inner_roles=("main_pair", "main_load")):
    """Share a row's role groups (runs of one role, kept whole: matched devices stay together)
    between an outer and an inner row so that the wider of the two is as narrow as possible;
    each keeps the placement order. Returns (outer, inner); the inner row holds inner_roles."""
    groups = []
    bound = lambda a, b: a == b or any(a in g and b in g for g in BIND_ROLES)
    for d in row:
        if groups and bound(groups[-1][-1].role, d.role):
            groups[-1].append(d)
        else:
            groups.append([d])
    if len(groups) < 2:
        return [], row
    w = [width(g) for g in groups]
    total = sum(w)
    best = None
    n_m = 2 ** (len(groups) - 1)
    sub = [0] * n_m                   # sub[mask] = width of the groups in mask (lowest bit peeled off)
    for mask in range(1, n_m):     # group 0 stays in the first half: no mirror twins
        low = mask & -mask
        sub[mask] = sub[mask ^ low] + w[low.bit_length() - 1]
        wa = sub[mask]
        cost = max(wa, total - wa)
        if best is None or cost < best[0]:
            best = (cost, mask)
    a = [d for i, g in enumerate(groups) if best[1] >> i & 1 for d in g]
    b = [d for i, g in enumerate(groups) if not best[1] >> i & 1 for d in g]
    if any(d.role in inner_roles for d in a):
        a, b = b, a
    return a, b


RB_TERM = 400        # RB A head pad to its first terminal column


def _rb_right(obs, rbs, rows_right, yb0, yb1, x_min=None):
    """x of the RB bodies' right ends: as far left as the two Metal2 terminal columns (right of
    the heads, up through the band) find room between the rows' own Metal2 stubs, so that the
    resistor does not widen the block."""
    from whittle.layout.res import SAL_CNT, M1_ENDCAP
    if not rbs:
        return rows_right
    head = SAL_CNT + CNT + M1_ENDCAP + RB_TERM
    x0 = snap(rows_right - head - PITCH - PAD)
    if x_min is not None:          # as far left as the bodies allow, where the columns find room
        x0 = min(x0, snap(x_min))
    for x_r in range(x0, rows_right + 1300, 100):
        cols = [x_r + head, x_r + head + PITCH]
        if all(obs.free("Metal2", box(xx - PAD // 2, yb0, xx + PAD // 2, yb1), d.nodes[k])
               for d in rbs for k, xx in enumerate(cols)):
            return x_r
    return rows_right + 1200


def _rb_bodies(cell, wd, lens, x_r, y0, pitch):
    """Series rppd bodies, horizontal, stacked at `pitch` from y0, right ends at x_r (A heads at the
    right, B heads at the left). Unlike res.rppd's folded cell, neighbouring bodies share one
    SalBlock (each body keeps it exactly Rppd.c from its own head contacts), so the pitch is the
    poly space instead of Sal.b + 2 Sal.c (the last body, if of another length, stands apart). Returns [{"A": Pin, "B": Pin}] (Metal1 head pads)."""
    from whittle.layout.cell import Pin
    from whittle.layout.layers import CNT_PITCH, contact_row
    from whittle.layout.res import SAL_CNT, SAL_EXT, PSD_ENC, EXT_ENC, HEAD, M1_ENDCAP, CNT_ENC_POLY
    sal = db.Region()
    polys = db.Region()
    segs = []
    cy = contact_row(wd, CNT, CNT_PITCH, CNT_ENC_POLY)
    from whittle.layout.res import SEG_GAP
    for i, ln in enumerate(lens):
        y = y0 + i * pitch
        if i and ln != lens[0]:     # a body of another length keeps its own SalBlock (Sal.d, Sal.b)
            y = y0 + (i - 1) * pitch + wd + SEG_GAP
        xl = x_r - ln
        polys.insert(box(xl - HEAD, y, x_r + HEAD, y + wd))
        paint(cell, "GatPoly", box(xl - HEAD, y, x_r + HEAD, y + wd))
        paint(cell, "PolyRes", box(xl, y, x_r, y + wd))
        sal.insert(box(xl, y - SAL_EXT, x_r, y + wd + SAL_EXT))
        pins = {}
        for t, xc in (("A", x_r + SAL_CNT), ("B", xl - SAL_CNT - CNT)):
            for c in cy:
                paint(cell, "Cont", box(xc, y + c - CNT // 2, xc + CNT, y + c + CNT // 2))
            pb = box(xc - M1_ENDCAP, y, xc + CNT + M1_ENDCAP, y + wd)
            paint(cell, "Metal1", pb)
            pins[t] = Pin(t, "Metal1", pb)
        segs.append(pins)
    for p in sal.merged().each():
        cell.shapes(cell.layout().layer(28, 0)).insert(p)
    body = polys.bbox()
    paint(cell, "pSD", body.enlarged(PSD_ENC, PSD_ENC))
    paint(cell, "EXTBlock", body.enlarged(EXT_ENC, EXT_ENC))
    return segs


def _gap_after(d, row, rail):
    """Space after device d in its row: GAP when its source needs an escape stack (source not on
    the row rail) or a separate NWell sits on either side, SMALL_GAP otherwise."""
    i = row.index(d)
    if d.nodes[2] != rail or d.nodes[3] != rail:
        return GAP
    if i + 1 < len(row) and row[i + 1].nodes[3] != rail:
        return GAP
    return SMALL_GAP


class HotRowClash(RuntimeError):
    pass


def _layout(circuit, band_tracks, faults, rb_min_seg, widen=None, hot_rows=None, tune=None):
    """widen: {device: extra slot width (nm)} where an earlier attempt found no stub position."""
    widen = widen or {}
    ly = new_layout()
    top = ly.create_cell("amp")
    nm, pm = _rows(circuit)
    miss = faults.get("missize")
    # The hot-net group (VDD shields between their tracks) is off: measured on the extracted netlists,
    # the shields' capacitance to the supply on A, G1 and F cost more phase margin than the coupling
    # they removed (lowcap 0.1 nF 35 -> 52 deg, highcap 1 nF 22 -> 36 deg with the group off) and
    # took ~160-390 um2. What does cost margin is coupling from the output stage into the feedback
    # cap's net F and the input pairs' inner nodes: the critical pairs below, at every load class.
    hot = hot_nets(circuit) if SHIELD_HOT_NETS else []

    def apart(a, b):
        return a != b and a not in SUPPLIES and b not in SUPPLIES and (a in hot or b in hot)
    # devices that join a hot net to another signal net: short drain strips (HOT_D_CUTS contacts)
    # when drain and source are apart, and more room between the terminals' Metal1 (HOT_SEP) where
    # it does not make the row taller; decided per role, so matched devices stay alike
    by_role = {}
    for d in nm + pm:
        dn, gn, sn = d.nodes[:3]
        f = by_role.setdefault(d.role, [False, False])
        f[0] |= apart(dn, sn)
        f[1] |= apart(gn, sn)

    def sep(d):
        f = by_role[d.role]
        return (HOT_SEP if f[0] else 0, HOT_SEP if f[1] else 0)

    def cuts(d):
        return HOT_D_CUTS if by_role[d.role][0] else None
    scale = lambda d: 0.5 if miss in (d.name, d.name.rsplit("_p", 1)[0]) else 1.0
    prims = {d.name: device_prim(d, ly, scale(d), d_cuts=cuts(d)) for d in nm + pm}
    sep_prims = {d.name: device_prim(d, ly, scale(d), sep(d), cuts(d)) for d in nm + pm if any(sep(d))}
    placed = {}
    nwl = ly.layer(31, 0)

    def width(row, rail):
        return sum(max(prims[d.name].cell.bbox().width(), MIN_SLOT) + widen.get(d.name, 0) + _gap_after(d, row, rail)
                   for d in row)

    def put_row(row, side, rail, y_ref):
        """Place a row left to right. side: 'bot' (gates up, tie bottoms at y_ref), 'top' (mirrored,
        gate-side edges at y_ref), 'bot2' (mirrored, tie tops at y_ref), 'top2' (tie bottoms at y_ref)."""
        x = 0
        for d in row:
            pr = prims[d.name]
            bb = pr.cell.bbox()
            mirror = side in ("top", "bot2")
            b = pr.pin("B").box
            dy = {"bot": y_ref - b.bottom, "top2": y_ref - b.bottom, "top": y_ref + bb.top,
                  "bot2": y_ref + b.top}[side]
            dx = x - bb.left
            cb = db.Box(dx + bb.left, dy - bb.top, dx + bb.right, dy - bb.bottom) if mirror else bb.moved(dx, dy)
            slot = db.Box(cb.left, cb.bottom, max(cb.right, cb.left + MIN_SLOT) + widen.get(d.name, 0), cb.top)
            placed[d.name] = (place(top, pr, dx, dy, mirror=mirror), side, d, slot)
            x = slot.right + _gap_after(d, row, rail)
        if rail != "VDD":
            return
        # one NWell over each run of neighbouring VDD-body PMOS (NW.b between separate wells)
        run = []
        for d in row + [None]:
            if d is not None and d.nodes[3] == "VDD":
                run.append(d.name)
                continue
            if len(run) > 1:
                reg = db.Region()
                for nmn in run:
                    reg += db.Region(top.begin_shapes_rec(nwl)) & db.Region(placed[nmn][3])
                top.shapes(nwl).insert(reg.bbox())
            run = []

    # ---- rows: with FOLD each kind is split into an inner row (next to the channel) and an outer
    # row beyond a shared rail (ties of both rows face the rail), halving the block width
    n_out, n_in = _split(nm, lambda r: width(r, "VSS")) if FOLD else ([], nm)
    p_out, p_in = _split(pm, lambda r: width(r, "VDD")) if FOLD else ([], pm)
    # the separated form of a device only where it does not make its row taller
    for row in (n_out, n_in, p_out, p_in):
        if not row:
            continue
        h = max(prims[d.name].cell.bbox().height() for d in row)
        for d in row:
            if d.name in sep_prims and (sep_prims[d.name].cell.bbox().height() <= h or FORCE_SEP):
                prims[d.name] = sep_prims[d.name]
    put_row(n_in, "bot", "VSS", 0)
    n_top = max(v[3].top for v in placed.values())
    vss_top = -RAIL_GAP
    if n_out:
        put_row(n_out, "bot2", "VSS", vss_top - RAIL_W - RAIL_GAP)
    n_right = max(b[3].right for b in placed.values())
    band_h = band_tracks * TRACK_PITCH
    yb0 = n_top + ZONE
    yb1 = yb0 + band_h
    p_bot = yb1 + ZONE
    put_row(p_in, "top", "VDD", p_bot)
    vdd_bot = max(v[0]["B"].box.top for v in placed.values() if v[1] == "top") + RAIL_GAP
    if p_out:
        put_row(p_out, "top2", "VDD", vdd_bot + RAIL_W + RAIL_GAP)
    p_right = max(b[3].right for b in placed.values() if b[1] in ("top", "top2"))
    lo_edge = min(v[3].bottom for v in placed.values())
    hi_edge = max(v[3].top for v in placed.values())

    def row_y(r):
        return yb0 + TRACK_PITCH // 2 + r * TRACK_PITCH
    # the hot nets' tracks at the bottom of the band: hot rows 0, 2, 4, ... (nets whose tracks end
    # HOT_ROW_GAP apart may share one, from an earlier attempt), VDD shield rows between them where
    # needed, the VDD track on top of the group
    k_of = {n: (hot_rows[n] if hot_rows else i) for i, n in enumerate(hot)}
    K = len(set(k_of.values()))
    group = {n: 2 * k for n, k in k_of.items()}
    if hot:
        group["VDD"] = 2 * K - 1
    low_rows = 2 * K if hot else 0
    R = Router(ly, top, yb0, yb1, hot, {n: row_y(r) for n, r in group.items()},
               row_y(low_rows) if hot else None)
    R.tune = tune or TUNINGS[0]
    cf_nets, out_nets = crit_nets(circuit, hot)
    R.crit = {frozenset((a, b)) for a in cf_nets | pair_inner_nets(circuit) for b in out_nets}
    R.y_turn = n_top + ESC if n_out else None     # with the gate escape stacks, clear of the band
    obs = R.obs
    rail = {"bot": "VSS", "top": "VDD", "bot2": "VSS", "top2": "VDD"}
    for name, (pins, side, d, bb) in placed.items():
        nets = dict(zip(("D", "G", "S", "B"), d.nodes))
        for t, p in pins.items():
            obs.add(p.metal, p.box, nets[t])
        obs.add("Metal1", bb, f"cell:{name}")
    bridges = []
    # sources first (their escape has few candidates): S == B is bridged to the tie; a body on the row rail is bridged to the rail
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
            if xx < s.left:      # escape to the left of the cell
                return [("Metal1", box(xx - 150, ys - 150, s.left + 10, ys + 150))]
            return [("Metal1", box(s.right - 10, ys - 150, xx + 150, ys + 150))]
        xl = bb.left - 400
        R.stub(sn, side, "Metal1", ys, [xe, xe + 100, xe + 200, xl, xl - 100, xl - 200], s_extra, f"{name}.S",
               own=f"cell:{name}")
    # gates: escape strip from the bar to a stack in the zone next to the band
    for name, (pins, side, d, bb) in placed.items():
        if d.params.get("dchain"):      # a diode chain's gates are tied to their drains inside the cell
            continue
        g = pins["G"].box
        yc = {"bot": n_top + ESC, "top": p_bot - ESC, "bot2": lo_edge - ESC, "top2": hi_edge + ESC}[side]
        y_from = g.top if side in ("bot", "top2") else g.bottom
        net = d.nodes[1]
        cell_key = f"cell:{name}"
        obs.drop("Metal1", cell_key, bb)

        def g_extra(xx, y_from=y_from, yc=yc, g=g):
            out = [("Metal1", box(xx - 150, min(y_from, yc), xx + 150, max(y_from, yc)))]
            if not (g.left + 150 <= xx <= g.right - 150):
                out.append(("Metal1", box(min(g.left, xx - 150), g.bottom, max(g.right, xx + 150), g.top)))
            return out
        cand = sorted(_grid(bb.left + 150, bb.right - 150))
        cand += [xx for xx in _grid(bb.left - REACH, bb.right + REACH) if xx not in cand]   # into the gaps
        cand += [xx for xx in _grid(bb.left - FAR_REACH, bb.right + FAR_REACH) if xx not in cand]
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
        cand += [xx for xx in _grid(bb.left - REACH, bb.right + REACH) if xx not in cand]
        cand += [xx for xx in _grid(bb.left - FAR_REACH, bb.right + FAR_REACH) if xx not in cand]
        R.stub(d.nodes[0], side, "Metal2", dp.center().y, cand, d_extra, f"{name}.D", own=f"cell:{name}")
    # ---- rails (Metal1), stubs from them down/up to the band on Metal4
    routed = {s.net for s in R.stubs}
    x_left = min(-800, min(s.x for s in R.stubs) - 600)
    stub_right = max(s.x for s in R.stubs)
    # ---- RB: the folded poly resistor under the band, its terminals at the right end
    rbs = [d for d in circuit.devices if d.kind == "rppd"]
    res_info = []
    y_cursor = yb0 + 300
    from whittle.layout.res import HEAD as _RB_HEAD
    n_seg = max(rb_min_seg, 2) + max(rb_min_seg, 2) % 2
    body = max([snap(round(d.params["l"] * 1e9) / n_seg) for d in rbs] + [0])
    x_r = _rb_right(obs, rbs, max(n_right, p_right, stub_right), yb0, yb1, x_left + body + _RB_HEAD + 1000)
    for d in rbs:
        wd = d.params["w"] * 1e6
        ltot = round(d.params["l"] * 1e9)
        rpitch = um2dbu(wd) + RB_GAP
        n = max(rb_min_seg, 2)
        n += n % 2
        base = snap(ltot / n)
        lens = [base] * (n - 1) + [ltot - base * (n - 1)]
        segs = _rb_bodies(top, um2dbu(wd), lens, x_r, y_cursor, rpitch)        # joints: seg i to i+1 at B (left) for even i, at A (right) for odd i
        for i in range(n - 1):
            t = "B" if i % 2 == 0 else "A"
            paint(top, "Metal1", segs[i][t].box + segs[i + 1][t].box)
        res_info.append((d, segs, d.nodes[0], d.nodes[1]))
        y_cursor = max(sg["A"].box.top for sg in segs) + 600
    rb_top = y_cursor
    # RB terminals: Metal2 verticals at the right end (no other Metal2 there)
    rb_stubs = []
    for d, segs, na, nb in res_info:
        a, b = segs[0]["A"].box, segs[-1]["A"].box
        xa = a.right + RB_TERM
        xb = xa + PITCH
        for k, (net, pb, xx) in enumerate(((na, a, xa), (nb, b, xb))):
            paint(top, "Metal1", box(pb.left, pb.bottom, xx + 150, pb.top))
            obs.add("Metal2", box(xx - PAD // 2, pb.center().y - PAD // 2, xx + PAD // 2, yb1), net)
            rb_stubs.append(Stub(net, xx, pb.center().y, "rb", "Metal2", "Metal1", [], f"{d.name}.{k}"))
    x_right_res = max([s.x for s in rb_stubs] + [x_r]) + 1000
    # rail stubs
    for net, side, yr in (("VSS", "bot", vss_top - RAIL_W // 2), ("VDD", "top", vdd_bot + RAIL_W // 2)):
        if net in routed or net in {n for _, _, na, nb in res_info for n in (na, nb)} or (hot and net == "VDD"):
            R.stub(net, side, "Metal1", yr, _grid(0, stub_right, 100), None, f"rail.{net}", metal="Metal4")
    # ---- caps over the band: bottom plate (Metal5) = second node, top plate (TopMetal1) = first
    caps = [d for d in circuit.devices if d.kind == "cmim"]
    cap_plan = []
    def m4_col_free(xx, net):
        sb = box(xx - PAD // 2, yb0 - 400, xx + PAD // 2, yb1 + 400)
        return obs.free("Metal4", sb, net)
    # where each cap goes: as close to its nets' stubs as possible (short tracks) and over as little
    # Metal4 of other signal nets as possible (the bottom plate couples to what lies under it); caps of
    # different hot nets stay CAP_HOT_GAP apart (TopMetal1/Metal5 sidewall coupling)
    stub_span = {}
    for s_ in R.stubs:
        a, b = stub_span.get(s_.net, (s_.x, s_.x))
        stub_span[s_.net] = (min(a, s_.x), max(b, s_.x))
    x_hi = max(x_right_res, stub_right)

    def growth(net, x):
        """Track length the cap adds to the net (a hot net's track carries shield capacitance)."""
        if net not in stub_span:
            return 0
        a, b = stub_span[net]
        return (max(0, a - x) + max(0, x - b)) * (CAP_HOT_GROWTH if net in hot else 1)

    def plan(order):
        taken, out, total = [], [], 0     # taken: (x0, x1, hot nets)
        for d in order:
            wd, ld = um2dbu(d.params["w"] * 1e6), um2dbu(d.params["l"] * 1e6)
            pn, mn = d.nodes
            hn = set(d.nodes) & set(hot)
            ty_m = R.far.get(mn, (yb0 + yb1) // 2)
            yc = min(max(ty_m, yb0 + ld // 2), yb1 - ld // 2) if ld < yb1 - yb0 else (yb0 + yb1) // 2
            yc = min(max(yc, ty_m - ld // 2 + 700), ty_m + ld // 2 - 700)
            py0, py1 = yc - ld // 2 - 600, yc + ld // 2 + 600
            best = None
            for cx in range(x_left, x_hi, 200):
                xp = cx + 1210
                mim_l = xp + CAP_VIA_X
                x0, x1 = xp - 820, mim_l + wd + 600
                if x1 > x_hi:
                    break
                gap = lambda h: CAP_HOT_GAP if (hn and h and h != hn) else 1800
                if any(x0 < b + gap(h) and a < x1 + gap(h) for a, b, h in taken):
                    continue
                if not m4_col_free(xp, pn):
                    continue
                xm = next((xx for xx in _grid(mim_l + 600, mim_l + wd - 600, 100) if m4_col_free(xx, mn)), None)
                if xm is None:
                    continue
                under = 0
                crit_cap = set(d.nodes) & cf_nets
                for m_ in ("Metal4", "Metal2"):
                    for o, n, _ in R.long.get(m_, []):
                        if n == mn or n in SUPPLIES:
                            continue
                        w_ = min(o.right, mim_l + wd + 600) - max(o.left, mim_l - 600)
                        h_ = min(o.top, py1) - max(o.bottom, py0)
                        if w_ > 0 and h_ > 0:
                            if crit_cap and n in out_nets:
                                under += h_ * CRIT_UNDER_W
                            elif m_ == "Metal4":
                                under += h_ * (CAP_UNDER_HOT if (n in hot or mn in hot) else 0)
                if crit_cap:       # the output stage's devices under the plate
                    for name_, (pins_, side_, dd, bb_) in placed.items():
                        if set(dd.nodes[:3]) & out_nets:
                            w_ = min(bb_.right, mim_l + wd + 600) - max(bb_.left, mim_l - 600)
                            h_ = min(bb_.top, py1) - max(bb_.bottom, py0)
                            if w_ > 0 and h_ > 0:
                                under += w_ * CRIT_UNDER_W
                cost = growth(pn, xp) + growth(mn, xm) + CAP_UNDER_W * under
                if best is None or cost < best[0]:
                    best = (cost, mim_l, xp, xm, x0, x1)
            if best is None:
                return None
            cost, mim_l, xp, xm, x0, x1 = best
            total += cost
            taken.append((x0, x1, hn))
            out.append((d, mim_l, wd, ld, xp, xm))
        return total, out
    import itertools
    plans = [p_ for p_ in (plan(o) for o in itertools.permutations(caps)) if p_ is not None]
    if caps and not plans:
        raise RuntimeError("amp layout: no place for the caps over the band")
    if caps:
        cap_plan = min(plans, key=lambda t: t[0])[1]
    for d, mim_l, wd, ld, xp, xm in cap_plan:
        for xx, net in ((xp, d.nodes[0]), (xm, d.nodes[1])):
            obs.add("Metal4", box(xx - PAD // 2, yb0 - 400, xx + PAD // 2, yb1 + 400), net)
    # the chosen plates' estimated coupling to the signal stubs under them (aF, for choosing a plan)
    cap_pairs = {}
    for d, mim_l, wd, ld, xp, xm in cap_plan:
        mn = d.nodes[1]
        for o, n, _ in R.long.get("Metal4", []):
            if n == mn or n in SUPPLIES or not (n in hot or mn in hot):
                continue
            if min(o.right, mim_l + wd + 600) - max(o.left, mim_l - 600) > 0:
                # the plate's y extent is decided at render; the band's height stands for it
                h_ = min(o.top, yb1) - max(o.bottom, yb0)
                if h_ > 0:
                    k_ = frozenset((n, mn))
                    cap_pairs[k_] = cap_pairs.get(k_, 0.0) + h_ / 1000 * PLATE_AF_PER_UM
    cx = max([c[1] + c[2] + 600 for c in cap_plan] + [0])       # right end of the rightmost bottom plate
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
    right_edge = max(x_right_res, cx, n_right + 300, p_right + 300, stub_right + 600)
    span("OUT", right_edge)
    if faults.get("short_out_vdd"):
        span("VDD", right_edge)
    spans = {k: (a - TRACK_PAD[0] // 2, b + TRACK_PAD[0] // 2) for k, (a, b) in spans.items()}
    shields, jumpers = [], []
    if not hot:
        tidx = _pack_tracks(spans)
    else:
        for n in hot:
            for m in hot:
                if n < m and group[n] == group[m] and not (spans[n][1] + HOT_ROW_GAP // 2 <= spans[m][0] or
                                                           spans[m][1] + HOT_ROW_GAP // 2 <= spans[n][0]):
                    raise HotRowClash(f"hot nets {n} and {m} overlap on one row")
        # rows: the group's hot tracks and the VDD track first; other nets fill the rows above the
        # group, or the group's rows clear of the hot tracks' extent when all their stubs come from
        # below (their stubs were kept clear up to the band top)
        hot_lo = min(spans[n][0] for n in hot) - HOT_GAP - SHIELD_EXT - 500
        hot_hi = max(spans[n][1] for n in hot) + HOT_GAP + SHIELD_EXT + 500
        occ = {}
        for n, r in group.items():
            occ.setdefault(r, []).append((spans[n][0], spans[n][1], n))
        below = {}
        for st_ in R.stubs + rb_stubs:
            below[st_.net] = below.get(st_.net, True) and st_.side in ("bot", "bot2", "rb")
        for d in cap_plan:
            for n in d[0].nodes:
                below[n] = False
        tidx = dict(group)
        mid = []
        vdd_row = group["VDD"]
        for n, (a, b) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
            if n in group:
                continue
            gap = lambda o: HOT_GAP if o in hot else 210
            fits = lambda row: all(b + gap(o) <= x0 or x1 + gap(o) <= a for x0, x1, o in row)
            clear = b <= hot_lo or a >= hot_hi
            r = next((r for r in range(low_rows) if r != vdd_row and below.get(n) and clear and fits(occ.get(r, []))),
                     None)
            if r is not None:
                occ[r].append((a, b, n))
                tidx[n] = r
                continue
            k = next((k for k, row in enumerate(mid) if fits(row)), None)
            if k is None:
                mid.append([])
                k = len(mid) - 1
            mid[k].append((a, b, n))
            tidx[n] = low_rows + k
        # shields: a VDD segment on an odd row of the group where a hot track on one side has another
        # signal track anywhere on the other side (nothing lies below the band's first row, so the
        # lowest hot track needs none below it); the VDD track on top covers the same for its row
        n_rows = low_rows + len(mid)
        items = {r: [] for r in range(n_rows)}
        for n, r in tidx.items():
            if n not in SUPPLIES:
                items[r].append(spans[n])

        def inter(xs, ys):
            out = []
            for a, b in xs:
                for c, d_ in ys:
                    lo_, hi_ = max(a, c), min(b, d_)
                    if lo_ < hi_:
                        out.append((lo_, hi_))
            return out

        def merge(iv, ext):
            iv = sorted((max(x_left, a - ext), min(right_edge, b + ext)) for a, b in iv)
            out = []
            for a, b in iv:
                if out and a <= out[-1][1] + TRACK_PAD[0]:
                    out[-1] = (out[-1][0], max(out[-1][1], b))
                else:
                    out.append((a, b))
            return out

        def need(r):
            below_ = [iv for rr in range(r) for iv in items[rr]]
            above_ = [iv for rr in range(r + 1, n_rows) for iv in items[rr]]
            hot_b = [spans[n] for n in hot if group[n] == r - 1]
            hot_a = [spans[n] for n in hot if group[n] == r + 1]
            return merge(inter(hot_b, above_) + inter(hot_a, below_), SHIELD_EXT)
        for r in range(1, vdd_row, 2):
            for a, b in need(r):
                shields.append((r, a, b, "VDD"))
        top_need = need(vdd_row)
        if top_need:
            a, b = spans.get("VDD", top_need[0])
            spans["VDD"] = (min(a, top_need[0][0]), max(b, top_need[-1][1]))
        # each shield segment joined to the VDD track by a jumper column (no vias on the rows between)
        vdd_x = [s_.x for s_ in R.stubs + rb_stubs if s_.net == "VDD"]
        for r, a, b, sup in shields:
            y0, y1 = row_y(r), row_y(vdd_row)
            found = None
            for m in ("Metal2", "Metal4"):
                for xx in _grid(a + PAD, b - PAD, 100):
                    col = box(xx - PAD // 2, y0 - PAD // 2, xx + PAD // 2, y1 + PAD // 2)
                    if any(abs(xx - x_) < PITCH for x_ in vdd_x + [j[1] for j in jumpers]):
                        continue          # its vias apart from the VDD track's other vias
                    if obs.free(m, col, sup):
                        found = (m, xx)
                        obs.add(m, col, sup)
                        break
                if found:
                    break
            if found is None:
                raise RuntimeError(f"amp layout: no jumper column for shield track {r}")
            jumpers.append((found[0], found[1], y0, y1, sup))
            a, b = spans["VDD"]
            spans["VDD"] = (min(a, found[1] - TRACK_PAD[0]), max(b, found[1] + TRACK_PAD[0]))
        used = low_rows + len(mid)
    if not hot:
        used = max(tidx.values()) + 1
    rail_box = {"VSS": box(x_left, vss_top - RAIL_W, right_edge, vss_top),
                "VDD": box(x_left, vdd_bot, right_edge, vdd_bot + RAIL_W)}
    return dict(ly=ly, top=top, R=R, placed=placed, bridges=bridges, rails=(vss_top, vdd_bot), spans=spans,
                rail_box=rail_box,
                tidx=tidx, used=used, rb_stubs=rb_stubs, shields=shields, jumpers=jumpers,
                row_y=row_y, hot=hot, cap_pairs=cap_pairs, cap_plan=cap_plan, x_left=x_left,
                right_edge=right_edge, yb0=yb0, yb1=yb1, rb_top=rb_top, band_tracks=band_tracks)


def _pack_tracks(spans):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: track index}. The track order keeps
    the nets' first appearance left to right; nets with disjoint spans share a track. Two of the
    APART_NETS never lie on neighbouring tracks where their spans overlap."""
    rows, out = [], {}

    def clash(i, net, x0, x1):
        return net in APART_NETS and any(
            o in APART_NETS and a < x1 and x0 < b
            for j in (i - 1, i + 1) if 0 <= j < len(rows) for a, b, o in rows[j])
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        i = next((i for i, r in enumerate(rows)
                  if all(b + 210 <= x0 for _, b, _ in r) and not clash(i, net, x0, x1)), None)
        if i is None:
            rows.append([])
            i = len(rows) - 1
            if clash(i, net, x0, x1):     # the new top track touches one: leave an empty track between
                rows.append([])
                i += 1
        rows[i].append((x0, x1, net))
        out[net] = i
    return out


def _render(st, faults):
    top, R = st["top"], st["R"]
    yb0 = st["yb0"]
    ty = {net: yb0 + TRACK_PITCH // 2 + i * TRACK_PITCH for net, i in st["tidx"].items()}
    vss_top, vdd_bot = st["rails"]
    for b in st["bridges"]:
        paint(top, "Metal1", b)
    for name, (pins, side, d, bb) in st["placed"].items():
        b = pins["B"].box
        r = st["rail_box"]["VSS" if side.startswith("bot") else "VDD"]
        if d.nodes[3] == ("VSS" if side.startswith("bot") else "VDD"):
            paint(top, "Metal1", box(b.left, min(b.bottom, r.top - 10), b.right, max(b.top, r.bottom + 10)))
    opened = faults.get("open_net")
    # same-net stubs may overlap (one merged column); where two of them reach one track (or one
    # turn height) closer than a via pitch, the first via serves both: no crowded or merged cuts
    vias = []
    m3_pads = {}

    def track_via(x, y, metal, net):
        """A stub (Metal2 below or Metal4 above) onto its Metal3 track: one cut, a square pad on
        the stub metal and a flat Metal3 bar along the track (gathered per net and track)."""
        cut = "Via2" if metal == "Metal2" else "Via3"
        h = via_rules(cut)["size"] // 2
        paint(top, metal, box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
        paint(top, cut, box(x - h, y - h, x + h, y + h))
        pw, ph = TRACK_PAD
        m3_pads.setdefault((net, y), db.Region()).insert(box(x - pw // 2, y - ph // 2, x + pw // 2, y + ph // 2))

    def shared_via(x, y, m_a, m_b, net):
        for xx, yy, a, b, n in vias:
            if n == net and yy == y and (a, b) == (m_a, m_b) and xx != x and abs(xx - x) < PITCH:
                return True
        vias.append((x, y, m_a, m_b, net))
        return False
    for d, mim_l, wd, ld, xp, xm in st["cap_plan"]:
        shared_via(xm, ty[d.nodes[1]], "Metal3", "Metal4", d.nodes[1])
        shared_via(xp, ty[d.nodes[0]], "Metal3", "Metal4", d.nodes[0])
    for s in R.stubs + st["rb_stubs"]:
        if opened == s.net:
            opened = None          # this pin's stub is not drawn at all: the pin floats, the net is cut
            continue
        for m, b in s.extra:
            paint(top, m, b)
        via_stack(top, s.x, s.y_pin, s.m_pin, s.metal)
        yt = ty[s.net]
        last = s.metal
        if s.y_turn is not None:
            wire(top, s.metal, [(s.x, s.y_pin), (s.x, s.y_turn)], STUB_W)
            if not shared_via(s.x, s.y_turn, "Metal2", s.metal, s.net):
                via_stack(top, s.x, s.y_turn, s.metal, "Metal2")
            wire(top, "Metal2", [(s.x, s.y_turn), (s.x, yt)], STUB_W)
            last = "Metal2"
        else:
            wire(top, s.metal, [(s.x, s.y_pin), (s.x, yt)], STUB_W)
        if not shared_via(s.x, yt, *sorted((last, "Metal3")), s.net):
            track_via(s.x, yt, last, s.net)
    for net, (x0, x1) in st["spans"].items():
        hw = TRACK_PAD[0] // 2
        wire(top, "Metal3", [(x0 + hw, ty[net]), (x1 - hw, ty[net])], TRACK_W)
    # shield tracks (VSS) between the hot tracks, joined to the VSS track by jumpers
    for r, x0, x1, sup in st["shields"]:
        wire(top, "Metal3", [(x0, st["row_y"](r)), (x1, st["row_y"](r))], TRACK_W)
    for m, x, y0, y1, sup in st["jumpers"]:
        wire(top, m, [(x, y0), (x, y1)], STUB_W)
        track_via(x, y0, m, sup)
        track_via(x, y1, m, sup)
    # caps
    for d, mim_l, wd, ld, xp, xm in st["cap_plan"]:
        pn, mn = d.nodes
        yc = min(max(ty[mn], yb0 + ld // 2), st["yb1"] - ld // 2) if ld < st["yb1"] - yb0 else (yb0 + st["yb1"]) // 2
        yc = min(max(yc, ty[mn] - ld // 2 + 700), ty[mn] + ld // 2 - 700)
        y0 = snap(yc - ld / 2, up=False)
        pr = cmim(d.params["w"] * 1e6, d.params["l"] * 1e6, name=f"cap_{d.name}", ly=st["ly"], labels=False)
        place(top, pr, mim_l, y0)
        track_via(xm, ty[mn], "Metal4", mn)
        via_stack(top, xm, ty[mn], "Metal4", "Metal5")
        track_via(xp, ty[pn], "Metal4", pn)
        via_stack(top, xp, ty[pn], "Metal4", "TopMetal1")
        # TopMetal1 from the stack to the plate: a column left of the bottom plate and one short arm
        # across its 0.6 um rim (not a bar over the whole rim: TopMetal1 over the Metal5 rim couples
        # the two plate nets outside the MIM)
        ya = min(max(ty[pn], y0 + 820), y0 + ld - 820)
        paint(top, "TopMetal1", box(xp - 820, min(ya, ty[pn]) - 820, xp + 820, max(ya, ty[pn]) + 820))
        paint(top, "TopMetal1", box(xp - 820, ya - 820, mim_l + 10, ya + 820))
    # track pads: same-net pads on one track closer than a space are joined (no notches)
    for reg in m3_pads.values():
        for pg in reg.merged().sized(150, 0, 2).sized(-150, 0, 2).each():
            top.shapes(top.layout().layer(30, 0)).insert(pg)
    # rails across the whole block
    x0, x1 = st["x_left"], st["right_edge"]
    vss, vdd = st["rail_box"]["VSS"], st["rail_box"]["VDD"]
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


def _search(circuit, faults, hot_rows=None, widen=None, tune=None):
    """The floor plan: band height (tracks), RB folding and slot widening iterated until every track
    and the resistor fit the band. Returns the last legal state or None."""
    rb = [d for d in circuit.devices if d.kind == "rppd"]
    tracks = len(circuit.nets())
    seg = 2
    st = legal = None
    widen = dict(widen or {})

    def rb_height(n):
        return sum(n * (um2dbu(d.params["w"] * 1e6) + RB_GAP) + SEG_GAP + 600 for d in rb) + 600
    for _ in range(60):
        try:
            st = _layout(circuit, tracks, faults, seg, widen, hot_rows, tune)
            st["widen"] = dict(widen)
        except StubError as e:
            dev = e.key.rsplit(".", 1)[0]
            if dev.startswith("rail") or len(widen) > 40:
                raise
            widen[dev] = widen.get(dev, 0) + PITCH     # congestion: room for one more stub column
            continue
        width = st["right_edge"] - st["x_left"]
        # the resistor must fit under the band: fold it more if it is longer than the rows
        need_seg = seg
        for d in rb:
            need_seg = max(need_seg, math.ceil(d.params["l"] * 1e9 / max(width - 6000, 5000)))
        need_seg += need_seg % 2
        if need_seg == seg and st["used"] <= tracks and rb_height(seg) <= tracks * TRACK_PITCH:
            legal = st                    # every track and the resistor fit this band
        want = max(st["used"], math.ceil(rb_height(need_seg) / TRACK_PITCH))
        if want == tracks and need_seg == seg:
            break
        tracks, seg = want, need_seg
    return legal


def _footprint(st) -> int:
    """The block's area (nm2) as drawn so far: devices, resistor and the rails' extent (the routing
    stays inside)."""
    b = st["top"].bbox() + st["rail_box"]["VSS"] + st["rail_box"]["VDD"]
    e = ESC + PAD // 2          # the outer rows' gate escape stacks stand beyond the rows
    return (b.width() + 200) * (b.height() + 2 * e)


def _worst_pair(st) -> float:
    """The largest estimated coupling (aF) between a hot net and another net through stubs beside
    each other and stubs under a cap plate."""
    tot = dict(st["R"].pair_sum)
    for k, v in st["cap_pairs"].items():
        tot[k] = tot.get(k, 0.0) + v
    return max(tot.values(), default=0.0)


def _hot_row_pack(st):
    """Hot nets whose tracks are HOT_ROW_GAP apart share a row: {net: row k}."""
    hot = [n for n in st["hot"]]
    ends, out = [], {}
    for n in sorted(hot, key=lambda n: st["spans"][n][0]):
        a, b = st["spans"][n]
        for k, e in enumerate(ends):
            if e + HOT_ROW_GAP <= a:
                ends[k] = b
                out[n] = k
                break
        else:
            ends.append(b)
            out[n] = len(ends) - 1
    return out


_CHOICE = {}     # (circuit netlist, smallest load) -> the tuning whose floor plan was kept


def _plan(circuit, faults, tune):
    """The floor plan for one tuning: the search, then (one group) the hot nets with disjoint
    tracks sharing rows if that makes the block smaller."""
    legal = _search(circuit, faults, tune=tune)
    if legal is None:
        return None
    if legal["hot"]:
        pack = _hot_row_pack(legal)
        if len(set(pack.values())) < len(legal["hot"]):
            try:
                alt = _search(circuit, faults, pack, legal["widen"], tune)
            except (StubError, HotRowClash):
                alt = None
            if alt is not None and _footprint(alt) < _footprint(legal):
                legal = alt
    legal["tune"] = tune
    return legal


def draw(variant, circuit: Circuit, gds_path, **faults) -> Path:
    """Write the amplifier layout of `circuit` to gds_path (top cell 'amp'); see the module doc."""
    faults = dict(faults)
    key = (circuit.lvs_spice(), variant.cl_min)

    def try_plan(tune):
        try:
            return _plan(circuit, faults, tune)
        except (StubError, RuntimeError):
            return None
    plans = []
    if key in _CHOICE:                 # the same circuit drawn before (e.g. with a planted fault)
        plans = [p_ for p_ in [try_plan(_CHOICE[key])] if p_ is not None]
    if not plans:
        plans = [p_ for p_ in map(try_plan, TUNINGS) if p_ is not None]
    # the plan with the least stub coupling between a hot net and another net among those within the
    # area target, else the smallest
    fit = [p_ for p_ in plans if _footprint(p_) <= AREA_TARGET]
    best = min(fit, key=_worst_pair) if fit else \
        min(plans, key=_footprint, default=None)
    if best is None:
        raise RuntimeError("amp layout: no floor plan where the tracks and RB fit the band")
    _CHOICE[key] = best["tune"]
    legal = best
    st = legal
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
    check(variant, "amp", "extracted", [("amp_area", "typ", area)], replace_view=False)  # a layout figure
    return area
