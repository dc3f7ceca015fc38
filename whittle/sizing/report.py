"""`make sizing`: our amplifier's design parameters beside the paper's Table 3, both run through
the same equations (whittle.sizing.equations), plus the mux and ESD sizing when present.
Writes build/<variant>/sizing.json and prints the side-by-side table."""
from __future__ import annotations

import json
import math

from whittle.sizing import paper

TABLE3_KEYS = [("gm1", "uS", 1e6), ("gm2", "uS", 1e6), ("gma", "uS", 1e6), ("gmb", "uS", 1e6),
               ("Cm", "fF", 1e15), ("Cf", "fF", 1e15), ("Rm", "MOhm", 1e-6), ("Rf", "MOhm", 1e-6)]


def _fmt(v, scale=1.0):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    return f"{v * scale:.4g}"


def side_by_side(ours: dict) -> list:
    p = paper.TABLE3
    d = paper.paper_derived()
    lines = [f"{'parameter':14} {'unit':6} {'paper (Table 3)':>16} {'this design':>14}"]
    for k, unit, sc in TABLE3_KEYS:
        lines.append(f"{k:14} {unit:6} {_fmt(p[k], sc):>16} {_fmt(ours.get(k), sc):>14}")
    extra = [("gmB", "uS", 1e6, d["gmB"]), ("f_zg", "kHz", 1e-3, d["f_zg_Hz"]),
             ("f_pg", "Hz", 1, d["f_pg_Hz"]), ("f_p2", "kHz", 1e-3, d["f_p2_Hz"]),
             ("A0", "dB", 1, d["A0_dB"]), ("Cm+Cf", "fF", 1e15, d["comp_cap_F"])]
    for k, unit, sc, pv in extra:
        key = {"f_zg": "f_zg_Hz", "f_pg": "f_pg_Hz", "f_p2": "f_p2_Hz", "A0": "A0_dB", "Cm+Cf": "comp_cap_F"}.get(k, k)
        lines.append(f"{k:14} {unit:6} {_fmt(pv, sc):>16} {_fmt(ours.get(key), sc):>14}")
    lines.append("paper assumptions beyond Table 3: " + ", ".join(
        f"{k}={v:.4g}" for k, v in d["assumed"].items()))
    lines.append(f"{'CL [nF]':>8} {'paper UGB [kHz]':>16} {'paper PM [deg]':>15}")
    for s in d["sweep"]:
        lines.append(f"{s['CL'] * 1e9:8.2g} {s['ugb_Hz'] / 1e3:16.4g} {s['pm_deg']:15.1f}")
    return lines


def run(variant, outdir) -> int:
    from whittle.sizing.amp import size_amp  # the amplifier's hand analysis as code
    design = size_amp(variant)
    ours = design.params()
    out = {"variant": variant.name, "amp": ours, "paper": {"table3": paper.TABLE3, "derived": paper.paper_derived()}}
    for block, mod, fn in (("mux", "whittle.sizing.mux", "size_mux"), ("esd", "whittle.sizing.esd", "size_esd")):
        try:
            m = __import__(mod, fromlist=[fn])
            s = getattr(m, fn)(variant)
            out[block] = s.params() if hasattr(s, "params") else s.__dict__
        except ModuleNotFoundError:
            out[block] = None
    print(f"Sizing of {variant.name} ({variant.load_class}): our design beside the paper's Table 3")
    for line in side_by_side(ours):
        print("  " + line)
    if hasattr(design, "summary_lines"):
        for line in design.summary_lines():
            print("  " + line)
    for block in ("mux", "esd"):
        if out[block]:
            print(f"  {block}: " + ", ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}"
                                            for k, v in out[block].items() if not isinstance(v, (dict, list))))
    # the parasitic budget the layout may add (whittle.sizing.budget), checked by the annotated view
    from whittle.netlist.amp import build_amp
    from whittle.sizing import budget as B
    bud = B.budget_for(build_amp(variant, design), variant.load_class)
    out["amp"]["parasitic_budget"] = B.as_dict(bud)
    for line in B.table_lines(bud):
        print("  " + line)
    (outdir / "sizing.json").write_text(json.dumps(out, indent=1, default=str))
    return 0
