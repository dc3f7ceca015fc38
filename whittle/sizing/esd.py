"""Pad-side ESD cell sizing as code.

The cell (whittle.netlist.esd): at PAD, dual diode stripes (dpantenna PAD -> VDD, dantenna
VSS -> PAD) and tied-off MOS clamps (nmos drain PAD, gate/source/body VSS; pmos drain PAD,
gate/source/body VDD); a short rppd from PAD to CORE.

Why MOS clamps beside the diodes: the kit's dantenna/dpantenna models are fitted for reverse bias
(series resistance 219 kOhm*um^2 per area, 1.7 MOhm*um per perimeter, high-injection knee 0.14 uA/um^2):
one 0.6 x 10 um stripe carries 1.9 uA at 0.8 V beyond its rail (typ, benches/esd_peer.sp), so 10 mA
would need ~5000 stripes, ~30 pF. A tied-off sg13_lv MOS turns on once PAD passes its rail by Vth
and carries 0.11 mA/um (nmos) / 0.055 mA/um (pmos) at 0.8 V (ss, -40 C, characterize_clamp()) for
~0.6 fF/um of drain: ~3000x more current per fF. The kit's own analog pad also puts MOS clamps
beside its pad diodes (docs/mux-esd.md); nothing is copied from it.

Sizing:
  MOS clamp width  W = I_class / I_per_um(V_TARGET) at the worst corner (V_TARGET below the 1.0 V limit);
  diode perimeter  P = I_class / J_PERIM per polarity (stripes of STRIPE_W x STRIPE_L);
  rppd width       w = I_class / J_RPPD, one square-ish length, R kept small for the channel."""
from __future__ import annotations

import math
import os
import shutil
from dataclasses import asdict, dataclass, field
from functools import lru_cache

from whittle import BUILD
from whittle.sim.ngspice import corner_libs, run_many
from whittle.spec import load_spec

DIO_FOR_MOS = {"mos_tt": "dio_tt", "mos_ss": "dio_ss", "mos_ff": "dio_ff", "mos_sf": "dio_tt", "mos_fs": "dio_tt"}

# V beyond the rail at the class current, worst corner (limit 1.0 V: 0.2 V left for wiring IR).
# The clamp current grows ~2x per 0.1 V here, so each 0.1 V of margin costs ~2x in width, pad
# capacitance and 85 C clamp leakage (0.75 V -> 0.80 V cut the light-class leakage 628 -> 459 nA).
V_TARGET = 0.80
L_CLAMP = 0.13e-6      # minimum L: most current per um, and in this kit the least off-leakage
FINGER_W = 5e-6        # clamp finger width (layout: one finger per diffusion strip)
W_UNIT_UM = 10.0       # clamp width used for characterization
# Diode stripes: a DC density per um of junction perimeter. Our design assumption (not a kit rule),
# ~50x below the pulse density implied by the kit's 2 kV pad diodes (116 um perimeter per 1.33 A HBM
# peak, 11.5 mA/um): the stripes must survive the class current as a steady current, where heating and
# the contacts' metal limit, not the junction.
J_PERIM = 0.2e-3 / 1e-6      # A per m of perimeter (0.2 mA/um)
STRIPE_W = 0.6e-6            # contacted diffusion stripe width
STRIPE_L = 10e-6
# rppd: 2 mA per um of width (DC, self-heating of the poly); 1 um long keeps R ~ 30-70 Ohm.
J_RPPD = 2e-3 / 1e-6         # A per m of width
RPPD_L = 1e-6
RPPD_SHEET = 260.0           # Ohm/sq, typ (kit: 234/260/286 bcs/typ/wcs)
RPPD_HEAD = 35e-6            # Ohm*m per head (~35 Ohm*um / w)


def libs_for(corner) -> str:
    return corner_libs(corner.mos, corner.cap, corner.res, DIO_FOR_MOS.get(corner.mos, "dio_tt"))


def clamp_unit_deck(corner) -> str:
    """Current per um of tied-off nmos/pmos clamp at V_TARGET beyond its rail, and their drain
    capacitance per um over the rail (AC at 1 MHz)."""
    vdd = corner.vdd
    w = W_UNIT_UM
    ng = max(1, round(w * 1e-6 / FINGER_W))
    return f"""* tied-off MOS clamp unit ({w} um, L {L_CLAMP * 1e6:g} um) at {corner.name}
{libs_for(corner)}
.temp {corner.temp}
Vdd vdd 0 {vdd}
Vn n 0 {-V_TARGET}
XMN n 0 0 0 sg13_lv_nmos w={w}u l={L_CLAMP * 1e6:g}u ng={ng}
Vp p 0 {vdd + V_TARGET}
XMP p vdd vdd vdd sg13_lv_pmos w={w}u l={L_CLAMP * 1e6:g}u ng={ng}
.control
* accumulator in the const plot (vectors made after an analysis vanish with its plot)
let cmax = 0
op
let in = abs(i(Vn)) / {w}
let ip = abs(i(Vp)) / {w}
echo RESULT in_per_um $&in
echo RESULT ip_per_um $&ip
foreach v 0 {vdd / 2} {vdd}
  alter Vn dc=$v
  alter Vp dc=$v
  alter Vn acmag=1
  alter Vp acmag=1
  ac lin 1 1meg 1meg
  let c = (abs(imag(i(Vn))) + abs(imag(i(Vp)))) / (2 * pi * 1e6) / {w}
  if c > cmax
    let cmax = c
  end
end
echo RESULT c_per_um $&cmax
.endc
.end
"""


@lru_cache(maxsize=None)
def characterize_clamp() -> dict:
    spec = load_spec()
    work = BUILD / "_characterize" / f"esd_clamp_unit_{os.getpid()}"   # per process: parallel test workers
    decks = [(clamp_unit_deck(c), work / c.name, "clamp") for c in spec.corners.values()]
    out = {}
    for c, r in zip(spec.corners.values(), run_many(decks)):
        if "in_per_um" not in r.results or "c_per_um" not in r.results:
            raise RuntimeError(f"ESD clamp characterization failed at {c.name}:\n{r.log[-2000:]}")
        out[c.name] = dict(r.results)
    shutil.rmtree(work, ignore_errors=True)   # per-process scratch; kept only when a deck failed
    return out


def _round_up(x, grid):
    return math.ceil(x / grid - 1e-9) * grid


@dataclass
class EsdSizing:
    esd_class: str
    current: float             # A, both polarities
    max_cap: float             # F, the class's budget
    wn_clamp: float
    wp_clamp: float
    l_clamp: float
    ng_n: int
    ng_p: int
    n_stripes: int             # per polarity
    stripe_w: float
    stripe_l: float
    perimeter: float           # m per polarity
    rppd_w: float
    rppd_l: float
    r_series_predicted: float  # Ohm, typ
    worst_corner_n: str
    worst_corner_p: str
    cap_predicted: float       # F, MOS clamps (worst corner) + diode stripes (area/perimeter at 0 V)
    per_corner: dict = field(default_factory=dict)

    def params(self) -> dict:
        d = asdict(self)
        d.pop("per_corner")
        return d

    def summary_lines(self) -> list:
        return [f"ESD {self.esd_class}: {self.current * 1e3:g} mA, budget {self.max_cap * 1e12:g} pF",
                f"  clamps nmos {self.wn_clamp * 1e6:g}/{self.l_clamp * 1e6:g} um ({self.ng_n} fingers), "
                f"pmos {self.wp_clamp * 1e6:g}/{self.l_clamp * 1e6:g} um ({self.ng_p} fingers); "
                f"diodes {self.n_stripes} stripes {self.stripe_w * 1e6:g}x{self.stripe_l * 1e6:g} um per polarity "
                f"(perimeter {self.perimeter * 1e6:.1f} um); rppd {self.rppd_w * 1e6:g}x{self.rppd_l * 1e6:g} um "
                f"~{self.r_series_predicted:.0f} Ohm; predicted cap {self.cap_predicted * 1e12:.3f} pF"]


def size_esd(variant, characterization: dict | None = None) -> EsdSizing:
    cls = variant.esd
    i_cls = cls["current_mA"] * 1e-3
    ch = characterization or characterize_clamp()
    worst_n = min(ch, key=lambda k: ch[k]["in_per_um"])
    worst_p = min(ch, key=lambda k: ch[k]["ip_per_um"])
    wn = _round_up(i_cls / ch[worst_n]["in_per_um"] * 1e-6, FINGER_W)
    wp = _round_up(i_cls / ch[worst_p]["ip_per_um"] * 1e-6, FINGER_W)
    perim_needed = i_cls / J_PERIM
    per_stripe = 2 * (STRIPE_W + STRIPE_L)
    n_str = max(1, math.ceil(perim_needed / per_stripe - 1e-9))
    rw = _round_up(i_cls / J_RPPD, 0.5e-6)
    r_pred = RPPD_SHEET * RPPD_L / rw + 2 * RPPD_HEAD / rw
    c_mos = max(v["c_per_um"] for v in ch.values()) * (wn + wp) * 1e6 / 2   # unit c is n+p per um of each
    # diode stripes at 0 V: 0.94 fF/um^2 (dantenna) / 0.83 fF/um^2 (dpantenna) + ~0.02-0.04 fF/um perimeter
    c_dio = n_str * ((0.937e-15 + 0.825e-15) * STRIPE_W * STRIPE_L * 1e12
                     + (0.018e-15 + 0.037e-15) * per_stripe * 1e6)
    return EsdSizing(esd_class=variant.esd_class, current=i_cls, max_cap=cls["max_cap_pF"] * 1e-12,
                     wn_clamp=wn, wp_clamp=wp, l_clamp=L_CLAMP, ng_n=round(wn / FINGER_W), ng_p=round(wp / FINGER_W),
                     n_stripes=n_str, stripe_w=STRIPE_W, stripe_l=STRIPE_L, perimeter=n_str * per_stripe,
                     rppd_w=rw, rppd_l=RPPD_L, r_series_predicted=r_pred, worst_corner_n=worst_n,
                     worst_corner_p=worst_p, cap_predicted=c_mos + c_dio,
                     per_corner={k: dict(v) for k, v in ch.items()})
