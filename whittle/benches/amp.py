"""The amplifier's bench suite: every amp spec row at every corner of spec.corner_set(full), as
parallel ngspice processes. The DUT is a subcircuit `amp` (pins INP INN OUT VDD VSS) included from a
file, so the same benches run on the schematic netlist or, later, on an extracted one
(netlist_text=..., view="extracted").

Benches (templates in benches/):
  amp_loopgain.sp  Tian loop gain in unity-gain feedback over CL (class min/2 .. 2*class max, 7/decade)
                   -> PM, GM, UGB; the same template on Cf-scaled DUTs gives the CL x Cf grid (typ)
  amp_dc.sp        open-loop gain (loop closed at DC), CMRR at DC / 1 kHz / 100 kHz, PSRR VDD/VSS,
                   input-referred noise (1 kHz, 10 kHz spot; integrated NOISE_BAND)
  amp_tran.sp      1 % settling of a 0.1 V step, rising and falling, slew rate (1 nF; + class ends in full);
                   the output waveform, decimated, in <corner>/tran_<CL>/wave_<CL>.txt
  amp_supply.sp    supply current incl. bias, and after a supply ramp from 0 V (start-up)
  amp_mc.sp        offset, local-mismatch Monte Carlo, fixed seed (typ; 30 runs)
  amp_range.sp     input common-mode range and output swing
Outputs under <outdir>/amp_bench/: results.json (raw numbers), pm_over_cl.csv, cf_grid.csv."""
from __future__ import annotations

import csv
import json
import math
import time
from pathlib import Path

from whittle.signoff.check import check
from whittle.signoff.report import set_block
from whittle.sim.ngspice import corner_libs, fill, run_many
from whittle.spec import load_spec

CL_PER_DECADE = 7
MC_SEED = 20260101
MC_RUNS = 30                     # the offset row's 3 sigma is over 30 runs (the brief), in every form
CF_GRID = {True: (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3), False: (0.7, 1.0, 1.3)}
NOISE_BAND = (1.0, 1e5)          # Hz, integration band of the input-referred noise
STEP = 0.1                       # V, settling step
SETTLE_WINDOW = 40e-6            # s per edge
RANGE_TOL = 0.01                 # V, error allowed in the ICMR / swing benches
WAVE_POINTS = 1000               # points kept of each step waveform (amp_tran.sp wave_<CL>.txt)
ALL_BENCHES = ("loopgain", "cfgrid", "dc", "tran", "supply", "mc", "range")
# the annotated view (schematic + drawn junctions + the parasitic budget at its worst) runs every spec row's
# bench; the Cf grid and the ICMR / swing benches stay the schematic's
ANNOTATED_BENCHES = ("loopgain", "dc", "tran", "supply", "mc")


def spice_num(x: float) -> str:
    """1e-9 -> '1n' style string (also the RESULT-name suffix the benches echo)."""
    for suf, sc in (("n", 1e-9), ("p", 1e-12)):
        v = x / sc
        if 1 <= v < 1000 or suf == "p":
            return f"{v:.4g}{suf}"
    return f"{x:g}"


def cl_sweep(variant) -> list:
    """CL from half the class minimum to twice the class maximum, CL_PER_DECADE per decade,
    plus the class ends and 1 nF exactly."""
    lo, hi = variant.cl_min / 2, variant.cl_max * 2
    n = math.ceil(math.log10(hi / lo) * CL_PER_DECADE)
    pts = [lo * (hi / lo) ** (k / n) for k in range(n + 1)] + [variant.cl_min, variant.cl_max, 1e-9]
    return sorted({float(f"{p:.3g}") for p in pts})


def _cl_key(x: float) -> str:
    return spice_num(x)


def _in_class(variant, cl: float) -> bool:
    return variant.cl_min * (1 - 1e-6) <= cl <= variant.cl_max * (1 + 1e-6)


# PM read at |T| = 1 means stability only for a loop gain without right-half-plane poles. Such poles (an
# internal loop that is unstable while the main loop is broken) show as a phase that RISES with frequency:
# a pair by up to 180 deg (178.7 deg over the swept band for a pair at 0.3 MHz). The highcap extracted
# amplifier's curves rose by 249-320 deg and read "PM 88-228 deg" while its closed-loop step rang in a
# limit cycle. Measured rises of valid curves: schematic, every CI corner, both classes <= 64 deg;
# light-class extracted (its step settles in 11 us) <= 133 deg.
RHP_PHASE_RISE = 160.0
# Only where the loop has gain: far above the crossover a capacitive feed-through from the probe's input to its
# output (a G1-A capacitor gave one) sets |T| at -110..-125 dB with phase 0, so the phase "rises" by 250 deg
# at 180-200 MHz while nothing is unstable. Poles of an unstable inner loop show where |T| still carries
# gain (the extracted heavy class's rise started at -10..-40 dB).
RHP_MIN_DB = -60.0


def phase_rise(bode_path, min_db: float = RHP_MIN_DB) -> float:
    """Largest rise of the loop gain's phase (deg) over increasing frequency, from its running minimum
    (the bench's bode_<CL>.txt: frequency, |T| dB, phase deg), over the points where |T| > min_db;
    0 when the curve is missing."""
    try:
        rows = [ln.split() for ln in Path(bode_path).read_text().splitlines()[1:] if ln.strip()]
    except FileNotFoundError:
        return 0.0
    low, rise = math.inf, 0.0
    for r in rows:
        if float(r[1]) <= min_db:
            continue
        ph = float(r[2])
        low = min(low, ph)
        rise = max(rise, ph - low)
    return rise


def run_amp_benches(variant, outdir, full=False, circuit=None, view="schematic", netlist_text=None,
                    benches=ALL_BENCHES, quiet=False, corner_names=None) -> dict:
    """Run the amp benches for one variant; returns {'rc', 'measurements', 'results', 'pm_table',
    'cf_grid', 'wall_s'}. rc is the checker's verdict (0: every row measured here passes)."""
    from whittle.netlist.amp import build_amp
    from whittle.sizing.amp import input_cm, size_amp

    spec = load_spec()
    work = Path(outdir) / ("amp_bench" if view == "schematic" else f"amp_bench_{view}")
    work.mkdir(parents=True, exist_ok=True)
    if netlist_text is None:
        circuit = circuit or build_amp(variant)
        netlist_text = circuit.sim_spice()
    dut = work / "dut_amp.spice"
    dut.write_text(netlist_text)
    corners = spec.pick(corner_names, full)
    cls = cl_sweep(variant)
    if view != "schematic" and not full:
        # the extracted netlist simulates ~10x slower: its short form sweeps the class's own CL range (what
        # the spec row holds); the wider sweep beyond the class ends is the schematic's (and FULL=1's)
        cls = [x for x in cls if _in_class(variant, x)]
    cl_list = " ".join(_cl_key(c) for c in cls)
    ppd = 50 if full else 20

    decks, meta = [], []

    def add(kind, corner, deck, name, **info):
        decks.append((deck, work / corner.name / name, name))
        meta.append(dict(kind=kind, corner=corner.name, **info))

    for c in corners:
        libs = corner_libs(c.mos, c.cap, c.res)
        vcm = input_cm(c.vdd)
        common = dict(libs=libs, temp=c.temp, dut=dut, vdd=c.vdd, vcm=vcm)
        if "loopgain" in benches:
            add("loopgain", c, fill("amp_loopgain.sp", cl_list=cl_list, ppd=ppd, fstart=10, **common),
                "loopgain")
        if "dc" in benches:
            i1k = round(10 * math.log10(1e3 / NOISE_BAND[0]))
            add("dc", c, fill("amp_dc.sp", cl="1n", nf_lo=NOISE_BAND[0], nf_hi=NOISE_BAND[1], i1k=i1k,
                              i10k=i1k + 10, **common), "dc")
        if "tran" in benches:
            tcls = sorted({1e-9, variant.cl_min, variant.cl_max}) if full else [1e-9]
            lo, hi = vcm - STEP / 2, vcm + STEP / 2
            t1, th = 2e-6, SETTLE_WINDOW
            t2 = t1 + th + 20e-9
            for tc in tcls:
                add("tran", c, fill("amp_tran.sp", cl_list=_cl_key(tc), vlo=lo, vhi=hi, t1=t1, t2=t2,
                                    thalf=th, tstop=t2 + th, tstep="20n", v10=lo + 0.1 * STEP, wave_points=WAVE_POINTS,
                                    v90=lo + 0.9 * STEP, **{k: v for k, v in common.items() if k != "vcm"}),
                    f"tran_{_cl_key(tc)}")
        if "supply" in benches:
            add("supply", c, fill("amp_supply.sp", cl="1n", tramp="10u", tstep="50n", tstop="150u", tfrom="130u",
                                       tlast="20u", **common),
                "supply")
        if "range" in benches:
            add("range", c, fill("amp_range.sp", tol=RANGE_TOL, **common), "range")
        if c.is_typical and "mc" in benches:
            add("mc", c, fill("amp_mc.sp", seed=MC_SEED, nruns=MC_RUNS,
                              **dict(common, libs=corner_libs(c.mos + "_mismatch", c.cap, c.res))), "mc")
        if c.is_typical and "cfgrid" in benches and circuit is not None:
            d0 = size_amp(variant)
            ccls = [x for x in cls if _in_class(variant, x)]
            for sc in CF_GRID[bool(full)]:
                grid_dut = work / f"dut_amp_cf{int(round(sc * 100))}.spice"
                grid_dut.write_text(build_amp(variant, size_amp(variant, CF=d0.caps["Cf"] * sc)).sim_spice())
                add("cfgrid", c, fill("amp_loopgain.sp", cl_list=" ".join(_cl_key(x) for x in ccls), ppd=ppd,
                                      fstart=10, **dict(common, dut=grid_dut)), f"cfgrid_{int(round(sc * 100))}",
                    cf_scale=sc)

    t0 = time.time()
    results = run_many(decks, progress="" if quiet else f"amp {variant.name}")
    wall = {}
    raw = {}
    for r, m in zip(results, meta):
        wk = f"amp_{m['kind']}" if view == "schematic" else f"amp_{view}_{m['kind']}"
        wall[wk] = round(wall.get(wk, 0.0) + r.wall_s, 2)
        raw.setdefault(m["corner"], {})[r.name] = {"results": r.results, "rc": r.returncode, **m}

    meas, pm_rows, grid_rows = [], [], []
    for c in corners:
        rc_ = raw.get(c.name, {})
        if "loopgain" in rc_:
            R = rc_["loopgain"]["results"]
            worst = (math.inf, None)
            invalid = []
            for x in cls:
                k = _cl_key(x)
                pm, ugb, gmar = R.get(f"pm_{k}", math.nan), R.get(f"ugb_{k}", math.nan), R.get(f"gm_{k}", math.nan)
                rise = phase_rise(work / c.name / "loopgain" / f"bode_{k}.txt")
                if rise > RHP_PHASE_RISE or not -180 <= pm <= 180:
                    invalid.append((k, x))
                    pm = math.nan
                pm_rows.append({"corner": c.name, "CL_F": x, "in_class": _in_class(variant, x), "pm_deg": pm,
                                "ugb_Hz": ugb, "gm_dB": gmar, "phase_rise_deg": round(rise, 1)})
                if _in_class(variant, x) and pm == pm and pm < worst[0]:
                    worst = (pm, x)
            bad = [k for k, x in invalid if _in_class(variant, x)]
            if bad:
                meas.append(("phase_margin", c.name, math.nan,
                             f"no valid PM at CL={', '.join(bad)}F: the loop gain's phase rises by more than "
                             f"{RHP_PHASE_RISE} deg (right-half-plane poles: a local loop is unstable)"))
            else:
                pmv = worst[0] if worst[1] is not None else math.nan
                meas.append(("phase_margin", c.name, pmv, f"worst at CL={_cl_key(worst[1]) if worst[1] else '?'}F"))
            meas.append(("ugb_1nF", c.name, R.get("ugb_1n", math.nan) / 1e6))
        if "dc" in rc_:
            R = rc_["dc"]["results"]
            meas.append(("dc_gain", c.name, R.get("a0_db", math.nan)))
            meas.append(("cmrr_dc", c.name, R.get("cmrr_dc_db", math.nan)))
        if "tran_1n" in rc_:
            R = rc_["tran_1n"]["results"]
            r_, f_ = R.get("set_rise_1n", math.nan), R.get("set_fall_1n", math.nan)
            val = max(r_, f_) * 1e6 if r_ == r_ and f_ == f_ else math.nan
            meas.append(("settling_1pct", c.name, val,
                         f"rise {r_ * 1e6:.3g} us, fall {f_ * 1e6:.3g} us"))
        if "supply" in rc_:
            R = rc_["supply"]["results"]
            # the worse of the operating point and the state reached after a supply ramp (a large-
            # signal limit cycle after power-up draws class-B current the op point does not show)
            i_op, i_ramp = R.get("idd_op", math.nan), R.get("idd_ramp", math.nan)
            meas.append(("amp_current", c.name, max(i_op, i_ramp) * 1e6,
                         f"op {i_op * 1e6:.3g} uA; after a 0->VDD ramp: {i_ramp * 1e6:.3g} uA, "
                         f"out {R.get('vout_ramp', math.nan):.3f} V, "
                         f"{R.get('vout_pp_ramp', math.nan) * 1e3:.3g} mVpp"))
        if "mc" in rc_:
            R = rc_["mc"]["results"]
            vos = [R[k] for k in sorted(R, key=lambda s: int(s.split("_")[1])) if k.startswith("vos_")]
            if len(vos) >= 2:
                mu = sum(vos) / len(vos)
                sd = math.sqrt(sum((v - mu) ** 2 for v in vos) / (len(vos) - 1))
                meas.append(("offset_3sigma", c.name, 3 * sd * 1e3,
                             f"{len(vos)} runs, seed {MC_SEED}, mean {mu * 1e3:.3g} mV"))
            else:
                meas.append(("offset_3sigma", c.name, math.nan, "MC produced no runs"))
        for name, entry in rc_.items():
            if entry["kind"] == "cfgrid":
                R = entry["results"]
                for x in cls:
                    if _in_class(variant, x):
                        k = _cl_key(x)
                        grid_rows.append({"cf_scale": entry["cf_scale"], "CL_F": x,
                                          "pm_deg": R.get(f"pm_{k}", math.nan), "gm_dB": R.get(f"gm_{k}", math.nan),
                                          "ugb_Hz": R.get(f"ugb_{k}", math.nan)})
    if circuit is not None and any(c.is_typical for c in corners) and "loopgain" in benches:
        meas.append(("comp_cap", "typ", circuit.comp_cap() * 1e12, "Cm + Cf counted from the netlist"))

    (work / "results.json").write_text(json.dumps({"variant": variant.name, "view": view, "full": bool(full),
                                                   "raw": raw, "measurements": meas}, indent=1, default=str))
    if pm_rows:
        with open(work / "pm_over_cl.csv", "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=list(pm_rows[0]))
            w.writeheader()
            w.writerows(pm_rows)
    if grid_rows:
        grid_rows.sort(key=lambda r: (r["CL_F"], r["cf_scale"]))
        with open(work / "cf_grid.csv", "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=list(grid_rows[0]))
            w.writeheader()
            w.writerows(grid_rows)
    pre = "amp" if view == "schematic" else f"amp_{view}"
    wall[f"{pre}_suite_cpu_total"] = round(sum(r.wall_s for r in results), 2)
    wall[f"{pre}_suite_wall"] = round(time.time() - t0, 2)
    set_block(variant, "amp", bench_wall_s=wall)
    rc = check(variant, "amp", view, meas, quiet=quiet)
    return {"rc": rc, "measurements": meas, "results": raw, "pm_table": pm_rows, "cf_grid": grid_rows,
            "wall_s": wall}


def run_amp_annotated(variant, outdir, full=False, quiet=False, corner_names=None) -> dict:
    """The amp's benches on the annotated view (whittle.netlist.annotated: the schematic with the drawn
    junction geometry and the parasitic budget of whittle.sizing.budget at its worst), every spec corner.
    Its rows go into signoff.json as view 'annotated'; the netlist is kept as amp_annotated.spice."""
    from whittle.netlist.amp import build_amp
    from whittle.netlist.annotated import annotated_spice
    circuit = build_amp(variant)
    text = annotated_spice(circuit, variant.load_class)
    (Path(outdir) / "amp_annotated.spice").write_text(text)
    return run_amp_benches(variant, outdir, full=full, circuit=circuit, view="annotated", netlist_text=text,
                           benches=ANNOTATED_BENCHES, quiet=quiet, corner_names=corner_names)
