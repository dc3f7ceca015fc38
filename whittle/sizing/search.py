"""Corner-robust search of the amplifier's sizing knobs (how CLASS in whittle.sizing.amp was chosen).

The hand analysis (whittle.sizing.amp, equations.py) places the booster zero and sets the gains; it
cannot see the corner spread of the weak-inversion currents, the node-A local loop, or the start-up
behaviour. This search closes that gap with the real benches: each candidate (a dict of overrides for
size_amp) is netlisted, a layout overlay of parasitic C is added, and the benches in benches/ run at
every corner of the spec table as parallel ngspice processes:
  amp_loopgain.sp  worst PM over the class's CL range, UGB at 1 nF
  amp_tran.sp      1 % settling of the 0.1 V step into 1 nF (at the slow corners)
  amp_supply.sp    supply current, output ripple after a 0 -> VDD ramp (a limit cycle shows there)
  amp_dc.sp        DC gain, CMRR
Score = worst normalised margin + 0.3 * second worst + a small sum of the shortfalls (margins: PM / 10
deg, UGB / 0.05 MHz, settling / 5 us, CMRR and gain / 3 dB, current / 0.5 uA, ripple / 5 mV; >= 0 is
a pass). The step is a (1+3) evolution strategy: three candidates per round, each moving 1-4 random
knobs (log-normal for the log-scaled ones), the best kept if it improves, step size adapted by the
1/5-style rule. Results go to a JSON-lines log, one line per candidate. Nothing here is part of a
signed-off block; it only proposes values, which are then written into CLASS by hand with a reason.

    python -m whittle.sizing.search variants/highcap_mux8.yaml --rounds 40 --log build/search_hc.jsonl
"""
from __future__ import annotations

import argparse
import json
import math
import random
import tempfile
import time
from pathlib import Path

from whittle import BUILD
from whittle.benches.amp import SETTLE_WINDOW, STEP, _cl_key, _in_class, cl_sweep
from whittle.netlist.amp import build_amp
from whittle.sim.ngspice import corner_libs, fill, run_many
from whittle.sizing import amp as A
from whittle.spec import load_spec, load_variant

# knob: (low, high, log-scaled); N_RX is an integer
SPACE = {
    "ZG_SCALE": (0.3, 40, True), "GAMMA": (1.0, 6, True), "I_B": (150e-9, 800e-9, True),
    "I1": (0.2e-6, 2.0e-6, True), "CF": (0.2e-12, 0.45e-12, False), "CM": (0.03e-12, 0.3e-12, True),
    "I_OUT": (0.8e-6, 2.5e-6, True), "OUT_RATIO": (0.5, 1.5, False), "I_REF": (120e-9, 240e-9, True),
    "W_LSN": (3e-6, 30e-6, True), "W_LSP": (6e-6, 40e-6, True), "W_BP_TOP": (1e-6, 10e-6, True),
    "L_BP_TOP": (0.5e-6, 12e-6, True), "L_M2": (0.3e-6, 1.5e-6, True), "GMID_M2": (14, 28, False),
    "I_REP": (4e-9, 20e-9, True), "L_GMB": (0.3e-6, 1.5e-6, True), "N_RX": (2, 16, False),
    "L_VTAIL": (2e-6, 16e-6, True), "W_M1": (1e-6, 4e-6, True), "L_RF": (0.3e-6, 2e-6, True),
    "W_RF": (0.3e-6, 1e-6, True), "L_RFD": (10e-6, 40e-6, True), "GMB_BALANCE": (0.7, 3.5, False),
    "W_BL": (0.7e-6, 4e-6, True),
}
# layout overlay: ground C [fF] on the high-impedance nodes and couplings [fF] between them, scaled by
# --overlay (0.5 was used: about what the coupling-shielded layout extracts)
OVERLAY_GND = {"A": 30, "G1": 15, "F": 20, "X": 20, "DA": 15, "VGRF": 15, "BL": 15, "BH": 15, "DM": 10}
OVERLAY_CPL = {("G1", "A"): 1, ("F", "A"): 1, ("G1", "X"): 0.3, ("F", "X"): 0.3, ("VGRF", "F"): 1,
               ("VGRF", "G1"): 1, ("DA", "A"): 1, ("A", "BL"): 1, ("A", "BH"): 1, ("X", "DM"): 1}
LIMITS = {"pm_typ": 60.0, "pm_corner": 50.0, "ugb": 0.2, "settle": 20.0, "cmrr": 80.0, "a0": 90.0,
          "idd": 8.0, "ripple_mV": 10.0}
TRAN_CORNERS = ("ss_lv_cold", "ss_lv_hot", "typ", "fs_lv_hot", "sf_lv_hot")
SUPPLIES = ("VDD", "VSS")


def with_overlay(netlist: str, scale: float) -> str:
    if scale <= 0:
        return netlist
    add = [f"Cpg{i} {n} VSS {c * scale}f" for i, (n, c) in enumerate(OVERLAY_GND.items())]
    add += [f"Cpc{i} {a} {b} {c * scale}f" for i, ((a, b), c) in enumerate(OVERLAY_CPL.items())]
    return netlist.replace("\n.ends", "\n" + "\n".join(add) + "\n.ends", 1)


def annotation(variant, min_fF: float = 0.05) -> list:
    """The parasitics of the last extraction (build/<v>/amp_extracted.spice) lumped per schematic net:
    C to substrate and to the supplies as one C to VSS per net, and one C per pair of signal nets.
    Added to a candidate's schematic they stand for its layout (the layout moves little with small
    sizing steps), so the search sees the post-layout loop at the typical corner too."""
    from whittle.extract import coupling
    out = BUILD / variant.name
    rep, lvs = coupling.run(out / "amp.gds", out / "amp.spice", "amp", out / "pex_annotation")
    if not lvs.match:
        raise SystemExit("search --annotate: the layout does not match its netlist in LVS")
    lines = (out / "amp_extracted.spice").read_text().splitlines()
    i_coup = next(i for i, ln in enumerate(lines) if ln.startswith("* coupling between nets"))
    net = lambda node: rep.names.get(node.split("__")[0], node.split("__")[0])
    gnd, pair = {}, {}
    for i, ln in enumerate(lines):
        if not ln.startswith("Cpar"):
            continue
        a, b, c = ln.split()[1], ln.split()[2], float(ln.split()[3])
        a, b = net(a), net(b)
        if a in SUPPLIES and b in SUPPLIES or a == b:
            continue
        if i < i_coup or a in SUPPLIES or b in SUPPLIES:
            n = b if a in SUPPLIES else a
            gnd[n] = gnd.get(n, 0.0) + c
        else:
            k = tuple(sorted((a, b)))
            pair[k] = pair.get(k, 0.0) + c
    add = [f"Cag{i} {n} VSS {c * 1e15:.4g}f" for i, (n, c) in enumerate(sorted(gnd.items())) if c * 1e15 >= min_fF]
    add += [f"Cac{i} {a} {b} {c * 1e15:.4g}f" for i, ((a, b), c) in enumerate(sorted(pair.items()))
            if c * 1e15 >= min_fF]
    return add


def evaluate(variant, overrides: dict, overlay: float = 0.5, work=None, annotate: list | None = None) -> dict:
    """{corner: {pm, ugb, settle, idd, ripple_mV, a0, cmrr}} for one candidate, every corner; with
    `annotate` (lines from annotation()) also 'typ_ext': the loop gain at typ with those parasitics."""
    spec = load_spec()
    sch_text = build_amp(variant, A.size_amp(variant, **overrides)).sim_spice()
    dut_text = with_overlay(sch_text, overlay)
    work = Path(work or tempfile.mkdtemp(prefix="search_", dir=BUILD))
    work.mkdir(parents=True, exist_ok=True)
    dut = work / "dut.spice"
    dut.write_text(dut_text)
    cls = cl_sweep(variant)
    decks, meta = [], []
    if annotate:
        c = spec.corners["typ"]
        ext = work / "dut_annotated.spice"
        ext.write_text(sch_text.replace("\n.ends", "\n" + "\n".join(annotate) + "\n.ends", 1))
        decks.append((fill("amp_loopgain.sp", cl_list=" ".join(_cl_key(x) for x in cls), ppd=15, fstart=10,
                           vcm=A.input_cm(c.vdd), libs=corner_libs(c.mos, c.cap, c.res), temp=c.temp,
                           dut=ext, vdd=c.vdd), work / "typ_ext" / "lg", "lg"))
        meta.append(("typ_ext", "lg"))
    for c in spec.corners.values():
        vcm = A.input_cm(c.vdd)
        common = dict(libs=corner_libs(c.mos, c.cap, c.res), temp=c.temp, dut=dut, vdd=c.vdd)
        decks.append((fill("amp_loopgain.sp", cl_list=" ".join(_cl_key(x) for x in cls), ppd=15, fstart=10,
                           vcm=vcm, **common), work / c.name / "lg", "lg"))
        meta.append((c.name, "lg"))
        decks.append((fill("amp_supply.sp", cl="1n", tramp="10u", tstep="50n", tstop="150u", tfrom="130u",
                           tlast="20u", vcm=vcm, **common), work / c.name / "sup", "sup"))
        meta.append((c.name, "sup"))
        decks.append((fill("amp_dc.sp", cl="1n", nf_lo=1, nf_hi=1e5, i1k=30, i10k=40, vcm=vcm, **common),
                      work / c.name / "dc", "dc"))
        meta.append((c.name, "dc"))
        if c.name in TRAN_CORNERS:
            lo, hi = vcm - STEP / 2, vcm + STEP / 2
            t1, th = 2e-6, SETTLE_WINDOW
            t2 = t1 + th + 20e-9
            decks.append((fill("amp_tran.sp", cl_list="1n", vlo=lo, vhi=hi, t1=t1, t2=t2, thalf=th, tstop=t2 + th,
                               tstep="20n", wave_points=400, v10=lo + 0.1 * STEP, v90=lo + 0.9 * STEP, **common),
                          work / c.name / "tr", "tr"))
            meta.append((c.name, "tr"))
    out = {}
    for (corner, kind), r in zip(meta, run_many(decks)):
        o, R = out.setdefault(corner, {}), r.results
        if kind == "lg":
            pms = [R.get(f"pm_{_cl_key(x)}", math.nan) for x in cls if _in_class(variant, x)]
            o["pm"] = min((p if p == p else -999.0) for p in pms)
            o["ugb"] = R.get("ugb_1n", math.nan) / 1e6
        elif kind == "sup":
            o["idd"] = max(R.get("idd_op", math.nan), R.get("idd_ramp", math.nan)) * 1e6
            o["ripple_mV"] = R.get("vout_pp_ramp", math.nan) * 1e3
        elif kind == "dc":
            o["a0"], o["cmrr"] = R.get("a0_db", math.nan), R.get("cmrr_dc_db", math.nan)
        else:
            rise, fall = R.get("set_rise_1n", math.nan), R.get("set_fall_1n", math.nan)
            o["settle"] = max(rise, fall) * 1e6 if rise == rise and fall == fall else 999.0
    return out


def margins(res: dict) -> dict:
    """Normalised margins (>= 0: pass) per (corner, figure); a figure that did not measure counts -10."""
    L, m = LIMITS, {}

    def put(key, value, good):
        if value is None:          # a figure this corner does not measure (typ_ext: only the loop gain)
            return
        m[key] = good(value) if value == value else -10.0
    for corner, o in res.items():
        put((corner, "pm"), o.get("pm"), lambda v: (v - (L["pm_typ"] if corner.startswith("typ") else L["pm_corner"])) / 10)
        put((corner, "ugb"), o.get("ugb"), lambda v: (v - L["ugb"]) / 0.05)
        put((corner, "idd"), o.get("idd"), lambda v: (L["idd"] - v) / 0.5)
        put((corner, "ripple"), o.get("ripple_mV"), lambda v: (L["ripple_mV"] - v) / 5)
        put((corner, "cmrr"), o.get("cmrr"), lambda v: (v - L["cmrr"]) / 3)
        put((corner, "a0"), o.get("a0"), lambda v: (v - L["a0"]) / 3)
        if "settle" in o:
            put((corner, "settle"), o["settle"], lambda v: (L["settle"] - v) / 5)
    return m


def score(m: dict) -> float:
    vals = sorted(m.values())
    return vals[0] + 0.3 * vals[1] + 0.1 * sum(min(0.0, v) for v in vals) / len(vals)


def _clip(k, v):
    lo, hi, _ = SPACE[k]
    v = min(hi, max(lo, v))
    return int(round(v)) if k == "N_RX" else v


def search(variant, start: dict, rounds: int, overlay: float, log_path: Path, seed: int = 1,
           annotate: list | None = None) -> dict:
    rng = random.Random(seed)
    base = dict(A.CLASS[variant.load_class])

    def value(k, cand):
        if k in cand:
            return cand[k]
        return base[k] if k in base else getattr(A, k)

    def run(cand):
        m = margins(evaluate(variant, cand, overlay, annotate=annotate))
        f = score(m)
        with open(log_path, "a") as log:
            log.write(json.dumps({"overrides": cand, "score": f,
                                  "worst": sorted(((f"{c}:{k}", round(v, 3)) for (c, k), v in m.items()),
                                                  key=lambda kv: kv[1])[:6]}) + "\n")
        return f, m
    cur = dict(start)
    f_cur, _ = run(cur)
    sigma = 0.25
    for r in range(1, rounds + 1):
        t0, best = time.time(), None
        for _ in range(3):
            cand = dict(cur)
            for k in rng.sample(sorted(SPACE), rng.randint(1, 4)):
                lo, hi, logscale = SPACE[k]
                v = value(k, cand)
                v = v * math.exp(rng.gauss(0, sigma)) if logscale else v + rng.gauss(0, sigma) * (hi - lo) / 3
                cand[k] = _clip(k, v)
            if cand.get("CF", base["CF"]) + cand.get("CM", base["CM"]) > 0.495e-12:   # comp_cap row
                continue
            f, m = run(cand)
            if best is None or f > best[0]:
                best = (f, cand, m)
        if best and best[0] > f_cur:
            f_cur, cur = best[0], best[1]
            sigma = min(0.6, sigma * 1.3)
        else:
            sigma = max(0.05, sigma * 0.85)
        print(f"[search {variant.name}] round {r}/{rounds}: score {f_cur:.3f} ({time.time() - t0:.0f} s)", flush=True)
    return cur


def corner_table(variant, res: dict) -> str:
    """Markdown table of one candidate's figures at every corner, failing cells marked."""
    m = margins(res)
    cols = [("pm", "PM worst in class [deg]", "{:.1f}"), ("ugb", "UGB 1 nF [MHz]", "{:.3f}"),
            ("settle", "1 % settling [us]", "{:.1f}"), ("cmrr", "CMRR [dB]", "{:.1f}"), ("a0", "DC gain [dB]", "{:.1f}"),
            ("idd", "current [uA]", "{:.2f}"), ("ripple_mV", "ripple after ramp [mV]", "{:.2f}")]
    key = {"ripple_mV": "ripple"}
    out = [f"| corner | " + " | ".join(c[1] for c in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    for corner, o in res.items():
        cells = []
        for k, _, fmt in cols:
            if k not in o:
                cells.append("-")
                continue
            bad = m.get((corner, key.get(k, k)), 0) < 0
            cells.append(("**" + fmt.format(o[k]) + "** (fail)") if bad else fmt.format(o[k]))
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("variant")
    ap.add_argument("--rounds", type=int, default=20)
    ap.add_argument("--overlay", type=float, default=0.5)
    ap.add_argument("--start", default="{}", help="JSON overrides to start from (default: the shipped CLASS)")
    ap.add_argument("--log", default=None)
    ap.add_argument("--table", action="store_true",
                    help="only measure the start point at every corner and print a markdown table")
    ap.add_argument("--annotate", action="store_true",
                    help="also hold the loop gain at typ with the last extraction's parasitics lumped in")
    a = ap.parse_args(argv)
    v = load_variant(a.variant)
    ann = annotation(v) if a.annotate else None
    if a.table:
        print(corner_table(v, evaluate(v, json.loads(a.start), a.overlay, annotate=ann)))
        return 0
    log = Path(a.log or BUILD / f"search_{v.name}.jsonl")
    log.parent.mkdir(parents=True, exist_ok=True)
    best = search(v, json.loads(a.start), a.rounds, a.overlay, log, annotate=ann)
    print(json.dumps(best))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
