"""Analog-mux sizing as code: transmission-gate widths from the Ron limit at the worst corner,
traded against the 85 C off-leakage that N-1 off switches put on the selected line, with the
charge each switch injects onto the hold capacitance estimated from the kit's own device data.

How: one unit transmission gate (nmos W=1 um, pmos W=P_TO_N um, both L=L_SWITCH) is simulated
with the kit's models at every corner of the spec table (a few 0.1 s ngspice decks in parallel):
  - Ron at mid-rail (VDD/2) at the corner's supply -> R_unit [Ohm*um of nmos width];
  - off-leakage of one switch at 85 C over the signal range (selected line and off inputs anywhere
    in SIGNAL_MARGIN_V .. VDD-SIGNAL_MARGIN_V) -> I_unit [A per um of nmos width];
  - gate capacitance and Vgs-Vth of the on devices at typ -> channel charge.
Ron scales as 1/W and leakage as W, so   W = R_unit / (Ron_limit * (1 - RON_MARGIN))   and the
leakage sum is (N-1) * W * I_unit, which must stay below its limit: Ron*leak = R_unit*I_unit*(N-1)
is fixed by L and the signal range, not by W (see docs/mux-esd.md).

Body connections: every nmos body at VSS (p-substrate, no isolated well in a compact cell), every
pmos body at VDD (one shared n-well for all switches and the decoder: no per-switch well whose
junction capacitance and leakage would load the inputs)."""
from __future__ import annotations

import math
import os
import shutil
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

from whittle import BUILD
from whittle.sim.ngspice import corner_libs, run_many
from whittle.spec import load_spec

# L = 0.3 um, not minimum: the kit's strong reverse short-channel effect lowers Vth as L grows, which
# cuts the worst-corner (ss, -40 C, 1.08 V) mid-rail Ron per um 7x from L = 0.13 to 0.3 um (86 -> 11.6
# kOhm*um, trade_study()), while the 85 C off-leakage per um inside the signal range stays ~10-12 pA/um;
# the on switch's gate tunnelling grows with W*L, so beyond ~0.3 um the selected line's total rises again.
L_SWITCH = 0.3e-6
# pmos : nmos width. At mid-rail and ss/-40 C the nmos carries most of the current (the pmos has
# |Vgs| = 0.54 V against |Vth| ~0.45 V there); the pmos is kept for the upper part of the signal range,
# where the nmos turns off. Half width keeps its leakage, gate current and charge small.
P_TO_N = 0.5
# Signal range of the mux: SIGNAL_MARGIN_V .. VDD - SIGNAL_MARGIN_V. The mux feeds the amplifier's
# input, whose common-mode range ends well inside the rails (input CM ~0.55 V); at the rails the
# 85 C leakage is ~400x larger (off devices at Vgs = 0 instead of -0.25 V).
SIGNAL_MARGIN_V = 0.25
RON_MARGIN = 0.25          # design Ron to 75 % of its limit (wiring, unit-to-switch scaling error)
HOLD_CAP = 1e-12           # stated hold capacitance for the charge-injection bench [F]
W_GRID = 0.1e-6            # widths rounded up to 0.1 um
W_FINGER_MAX = 5e-6        # split wider switches into fingers (layout: short diffusion, model W <= 10 um)


def signal_range(vdd: float) -> tuple[float, float]:
    return SIGNAL_MARGIN_V, vdd - SIGNAL_MARGIN_V


W_UNIT_UM = 4.0   # unit nmos width for characterization (1 um devices show a narrow-width Vth rise)


def unit_deck(corner, temp=None, vdd=None, l_switch=None, p_to_n=None) -> str:
    """One unit transmission gate (nmos W_UNIT_UM, pmos P_TO_N * W_UNIT_UM): Ron at mid-rail, the
    leakage of an off one over the signal range, the gate (tunnelling) current of an on one at the
    ends of the signal range, on-state gate charge data. Echoes RESULT lines, per um of nmos width."""
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    lo, hi = signal_range(vdd)
    mid = vdd / 2
    wn = W_UNIT_UM
    wp = round((P_TO_N if p_to_n is None else p_to_n) * W_UNIT_UM, 4)
    L = round((L_SWITCH if l_switch is None else l_switch) * 1e6, 4)
    off = ""
    for k, (vo, vi) in enumerate([(hi, lo), (lo, hi), (mid, lo), (mid, hi)], 1):
        off += (f"Vo{k} o{k} 0 {vo}\nVi{k} i{k} 0 {vi}\n"
                f"XN{k} i{k} 0 o{k} 0 sg13_lv_nmos w={wn}u l={L}u\n"
                f"XP{k} i{k} vdd o{k} vdd sg13_lv_pmos w={wp}u l={L}u\n")
    return f"""* unit transmission gate (nmos {wn} um, pmos {wp} um, L {L} um) at {corner.name}
{corner_libs(corner.mos, corner.cap, corner.res)}
.temp {temp}
Vdd vdd 0 {vdd}
* on switch: Ron at mid-rail from a 5 mV drop
Vin in 0 {mid}
Vout out 0 {mid - 0.005}
XMN in vdd out 0 sg13_lv_nmos w={wn}u l={L}u
XMP in 0 out vdd sg13_lv_pmos w={wp}u l={L}u
* off switches: selected-line / off-input voltage pairs over the signal range
{off}
* on switches held at the ends of the signal range: Vlo/Vhi carry the gate tunnelling current that
* reaches the channel (what lands on the selected line), plus their junctions
Vgn gn 0 {vdd}
Vgp gp 0 0
Vlo slo 0 {lo}
Vhi shi 0 {hi}
XGN1 slo gn slo 0 sg13_lv_nmos w={wn}u l={L}u
XGP1 slo gp slo vdd sg13_lv_pmos w={wp}u l={L}u
Vgn2 gn2 0 {vdd}
Vgp2 gp2 0 0
XGN2 shi gn2 shi 0 sg13_lv_nmos w={wn}u l={L}u
XGP2 shi gp2 shi vdd sg13_lv_pmos w={wp}u l={L}u
.control
op
let ron = {wn} * 0.005 / abs(i(Vout))
let leak = max(vecmax(abs(i(Vo1))), vecmax(abs(i(Vo2))))
let leak = max(leak, max(vecmax(abs(i(Vo3))), vecmax(abs(i(Vo4))))) / {wn}
let ig = max(abs(i(Vlo)), abs(i(Vhi))) / {wn}
let cggn = @n.xmn.nsg13_lv_nmos[cgg] / {wn}
let cggp = @n.xmp.nsg13_lv_pmos[cgg] / {wn}
let vovn = {vdd} - {mid} - @n.xmn.nsg13_lv_nmos[vth]
let vovp = {mid} - abs(@n.xmp.nsg13_lv_pmos[vth])
echo RESULT ron $&ron
echo RESULT leak $&leak
echo RESULT ig $&ig
echo RESULT cggn $&cggn
echo RESULT cggp $&cggp
echo RESULT vovn $&vovn
echo RESULT vovp $&vovp
.endc
.end
"""


@lru_cache(maxsize=None)
def characterize_unit(l_switch: float = None, p_to_n: float = None) -> dict:
    """Unit-switch figures at every spec corner (Ron at its own supply and temperature; leakage at
    85 C with the corner's process and supply). Returns {corner: {ron, leak, cggn, cggp, vovn, vovp}}."""
    spec = load_spec()
    decks = []
    l_switch = L_SWITCH if l_switch is None else l_switch
    p_to_n = P_TO_N if p_to_n is None else p_to_n
    # per process: parallel test workers must not share deck folders
    work = BUILD / "_characterize" / f"mux_unit_L{l_switch * 1e6:g}_pn{p_to_n:g}_{os.getpid()}"
    for c in spec.corners.values():
        decks.append((unit_deck(c, l_switch=l_switch, p_to_n=p_to_n), work / c.name / "ron", "ron"))
        decks.append((unit_deck(c, temp=85, l_switch=l_switch, p_to_n=p_to_n), work / c.name / "leak85", "leak85"))
    res = run_many(decks)
    out = {}
    for c, (r_ron, r_leak) in zip(spec.corners.values(), zip(res[0::2], res[1::2])):
        if "ron" not in r_ron.results or "leak" not in r_leak.results:
            raise RuntimeError(f"mux unit characterization failed at {c.name}:\n{r_ron.log[-2000:]}")
        out[c.name] = {"ron": r_ron["ron"], "leak85": r_leak["leak"], "ig85": r_leak["ig"], "cggn": r_ron["cggn"],
                       "cggp": r_ron["cggp"], "vovn": r_ron["vovn"], "vovp": r_ron["vovp"]}
    shutil.rmtree(work, ignore_errors=True)   # per-process scratch; kept only when a deck failed
    return out


def _round_up(x, grid=W_GRID):
    return math.ceil(x / grid - 1e-9) * grid


@dataclass
class MuxSizing:
    n_inputs: int
    sel_bits: int
    l_switch: float
    wn: float
    wp: float
    fingers: int
    hold_cap: float
    ron_unit_worst: float          # Ohm * um (nmos width), worst corner
    ron_worst_corner: str
    ron_predicted: float           # Ohm at the worst corner with the chosen width
    leak_unit_worst: float         # A per um (nmos width), worst corner at 85 C
    leak_worst_corner: str
    gate_unit_worst: float         # A per um, on-switch gate tunnelling at the signal-range ends, 85 C
    leak_predicted: float          # A, (N-1) off switches
    gate_predicted: float          # A, on-switch gate current reaching the selected line (not in the row)
    leak_ok: bool
    q_inj_predicted: float         # C, half of the net channel charge (nmos - pmos) at typ, mid-rail
    dv_hold_predicted: float       # V on HOLD_CAP
    per_corner: dict = field(default_factory=dict)

    def params(self) -> dict:
        d = asdict(self)
        d.pop("per_corner")
        return d

    def summary_lines(self) -> list:
        return [f"mux {self.n_inputs}:1  switch nmos {self.wn * 1e6:.2f}/{self.l_switch * 1e6:.2f} um, "
                f"pmos {self.wp * 1e6:.2f}/{self.l_switch * 1e6:.2f} um, {self.fingers} finger(s)",
                f"  predicted Ron {self.ron_predicted / 1e3:.2f} kOhm at {self.ron_worst_corner}; "
                f"leakage {self.leak_predicted * 1e9:.3f} nA ({self.n_inputs - 1} off) at {self.leak_worst_corner}"
                f"{'' if self.leak_ok else '  (OVER the limit)'} + on-switch gate {self.gate_predicted * 1e9:.3f} nA; charge {self.q_inj_predicted * 1e15:.2f} fC "
                f"-> {self.dv_hold_predicted * 1e3:.2f} mV on {self.hold_cap * 1e12:g} pF"]


def size_mux(variant, characterization: dict | None = None, l_switch: float | None = None) -> MuxSizing:
    """Switch widths for this variant (l_switch overrides L for the trade study)."""
    l_switch = L_SWITCH if l_switch is None else l_switch
    spec = load_spec()
    ron_lim = spec.row("mux_ron").bound()[1] * 1e3          # kOhm -> Ohm
    leak_lim = spec.row("mux_leak_85c").bound()[1] * 1e-9   # nA -> A
    ch = characterization or characterize_unit(l_switch, P_TO_N)
    worst_r = max(ch, key=lambda k: ch[k]["ron"])
    r_unit = ch[worst_r]["ron"]              # Ohm for 1 um of nmos width = Ohm * um
    wn = _round_up(r_unit / (ron_lim * (1 - RON_MARGIN)) * 1e-6)
    wn_um = wn * 1e6
    wp = _round_up(wn * P_TO_N)
    worst_l = max(ch, key=lambda k: ch[k]["leak85"])
    i_unit = ch[worst_l]["leak85"]           # A per um of nmos width
    n_off = variant.mux_inputs - 1
    ig_unit = ch[worst_l]["ig85"]            # A per um: gate tunnelling of the on switch
    leak = n_off * i_unit * wn_um            # the spec row: the N-1 off switches
    # Reported beside it: the on switch's gate tunnelling, which also lands on the selected line.
    gate = ig_unit * wn_um
    typ = ch["typ"]
    # Channel charge of the on switch, half of which goes to the output at turn-off; nmos electrons
    # and pmos holes partly cancel.  Q_ch = Cgg * (Vgs - Vth), per um scaled to the chosen widths.
    qn = typ["cggn"] * wn_um * max(typ["vovn"], 0.0)
    qp = typ["cggp"] * wn_um * max(typ["vovp"], 0.0)
    q_inj = abs(qn - qp) / 2
    return MuxSizing(
        n_inputs=variant.mux_inputs, sel_bits=variant.sel_bits, l_switch=l_switch, wn=wn, wp=wp,
        fingers=max(1, math.ceil(wn / W_FINGER_MAX - 1e-9)), hold_cap=HOLD_CAP,
        ron_unit_worst=r_unit, ron_worst_corner=worst_r, ron_predicted=r_unit / wn_um,
        leak_unit_worst=i_unit, leak_worst_corner=worst_l, gate_unit_worst=ig_unit, leak_predicted=leak, gate_predicted=gate, leak_ok=leak <= leak_lim,
        q_inj_predicted=q_inj, dv_hold_predicted=q_inj / HOLD_CAP,
        per_corner={k: dict(v) for k, v in ch.items()})


def trade_study(variant, lengths=(0.13e-6, 0.18e-6, 0.25e-6, 0.3e-6, 0.4e-6, 0.5e-6)) -> list:
    """Predicted width, Ron and selected-line leakage for each switch length (the L choice)."""
    rows = []
    for L in lengths:
        s = size_mux(variant, l_switch=L)
        rows.append({"l_um": L * 1e6, "wn_um": s.wn * 1e6, "ron_unit_kohm_um": s.ron_unit_worst / 1e3,
                     "leak_unit_pA_per_um": s.leak_unit_worst * 1e12, "gate_unit_pA_per_um": s.gate_unit_worst * 1e12,
                     "leak_predicted_nA": s.leak_predicted * 1e9, "gate_predicted_nA": s.gate_predicted * 1e9, "ron_worst_corner": s.ron_worst_corner})
    return rows
