"""SG13G2 layer numbers, the kit's DRC rule values, and small geometry helpers shared by the
layout primitives.

Rule values are read at import from the kit's `sg13g2_tech_mod.json` (`drc_rules`), so a rule
change in the kit moves our geometry with it. All coordinates are integer database units
(1 dbu = 1 nm); every edge is snapped to the 5 nm manufacturing grid."""
from __future__ import annotations

import json
import os
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TECH_JSON = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
LYP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"

DBU = 0.001  # um per database unit
RULES: dict = json.loads(TECH_JSON.read_text())["drc_rules"]
GRID = round(RULES["grid"] / DBU)  # 5 nm


def rule(name: str) -> int:
    """A kit rule value (um) in dbu, e.g. rule('Cnt_a') -> 160."""
    return round(RULES[name] / DBU)


def snap(v_dbu: float, up: bool = True) -> int:
    """Snap a dbu value to the 5 nm grid (rounding outward by default)."""
    q = v_dbu / GRID
    n = int(-(-q // 1)) if up else int(q // 1)
    return n * GRID


def um2dbu(x_um: float) -> int:
    return snap(round(x_um / DBU, 3))


# (layer, datatype) of drawing layers
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "SalBlock": (28, 0), "NWell": (31, 0), "MIM": (36, 0), "TEXT": (63, 0),
    "Recog.diode": (99, 31), "EXTBlock": (111, 0), "PolyRes": (128, 0), "Vmim": (129, 0),
    "prBoundary": (189, 4),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
SHORT = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
         "TM1": "TopMetal1", "TM2": "TopMetal2"}
PIN_DT, TEXT_DT = 2, 25   # pin polygon x/2, net-name label x/25 (the only label LVS reads)
# via between METALS[i] and METALS[i+1]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


def metal(name: str) -> str:
    return SHORT.get(name, name)


def min_width(m: str) -> int:
    m = metal(m)
    return {"Metal1": rule("M1_a"), "TopMetal1": rule("TM1_a"), "TopMetal2": rule("TM2_a")}.get(m, rule("Mn_a"))


def min_space(m: str) -> int:
    m = metal(m)
    return {"Metal1": rule("M1_b"), "TopMetal1": rule("TM1_b"), "TopMetal2": rule("TM2_b")}.get(m, rule("Mn_b"))


def min_area(m: str) -> int:
    """Minimum metal area in dbu^2 (M1.d, Mn.d; top metals have no small-area rule worth caring)."""
    m = metal(m)
    um2 = {"Metal1": RULES["M1_d"], "TopMetal1": 0.0, "TopMetal2": 0.0}.get(m, RULES["Mn_d"])
    return round(um2 / DBU / DBU)


def via_rules(v: str) -> dict:
    """size, space, enclosure by the lower metal (all sides / endcap) and by the upper metal."""
    if v == "Via1":
        return dict(size=rule("V1_a"), space=rule("V1_b"), enc_lo=rule("V1_c1"), enc_hi=rule("V1_c1"))
    if v in ("Via2", "Via3", "Via4"):
        return dict(size=rule("Vn_a"), space=rule("Vn_b"), enc_lo=rule("Vn_c1"), enc_hi=rule("Vn_c1"))
    if v == "TopVia1":
        return dict(size=rule("TV1_a"), space=rule("TV1_b"), enc_lo=rule("TV1_c"), enc_hi=rule("TV1_d"))
    if v == "TopVia2":
        return dict(size=rule("TV2_a"), space=rule("TV2_b"), enc_lo=rule("TV2_c"), enc_hi=rule("TV2_d"))
    raise KeyError(v)


# Contact: size Cnt.a, spacing Cnt.b1 (the larger array spacing, so any array size is legal)
CNT = rule("Cnt_a")
CNT_SPACE = rule("Cnt_b1")
CNT_PITCH = CNT + CNT_SPACE


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def li(ly: db.Layout, name: str, dt: int | None = None) -> int:
    """Layer index for a drawing layer name; dt overrides the datatype (pin 2, text 25)."""
    n, d = L[metal(name)]
    return ly.layer(n, d if dt is None else dt)


def box(x1, y1, x2, y2) -> db.Box:
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def contact_row(n_avail: int, size: int, pitch: int, enc: int) -> list[int]:
    """Centres (relative to span start) of as many cuts as fit in a span of n_avail with
    enclosure enc, centred in the span; at least one cut is returned."""
    n = max(1, (n_avail - 2 * enc - size) // pitch + 1)
    used = (n - 1) * pitch + size
    start = snap((n_avail - used) / 2, up=False) + size // 2
    return [start + i * pitch for i in range(n)]
