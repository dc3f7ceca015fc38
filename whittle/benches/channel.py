"""The channel bench: mux input -> amp (unity-gain buffer) -> ESD cell -> PAD into the class's CL
range (CL at PAD), at every corner of spec.corner_set(full), as parallel ngspice processes.

Benches (templates in benches/):
  channel_step.sp  0.1 V step on the selected mux input (SEL pins driven by ideal DC sources),
                   up and back down; 1 % (1 mV) settling at PAD of each edge, rising overshoot; the
                   PAD waveform per CL, decimated, in <corner>/step/wave_<CL>.txt
  channel_loop.sp  phase margin of the amp's loop as it sits in the channel: a bench-only copy of
                   the channel netlist (`open_loop_copy`) brings the amp's INN out as its own pin
                   and CORE out as another; the loop is broken at the INN gate (1 GH closes it at
                   DC, 1 F injects AC), T = -v(CORE)/v(INN), PM = 180 + phase(T) at |T| = 1
These are channel figures, not spec-table rows: they go to signoff.json as
set_block(variant, "channel", bench={...}) and are printed; the checker is not called.
Outputs under <outdir>/channel_bench/: results.json, one run folder per corner and bench."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from whittle.signoff.report import set_block
from whittle.sim.ngspice import corner_libs, fill, run_many
from whittle.spec import load_spec

STEP = 0.1                 # V
SETTLE_WINDOW = 40e-6      # s per edge at CL <= 1 nF; longer for bigger classes (settle_window)
T1 = 2e-6                  # s, rising edge
WAVE_POINTS = 1000         # points kept of each PAD waveform (channel_step.sp wave_<CL>.txt)


def spice_num(x: float) -> str:
    for suf, sc in (("n", 1e-9), ("p", 1e-12)):
        v = x / sc
        if 1 <= v < 1000 or suf == "p":
            return f"{v:.4g}{suf}"
    return f"{x:g}"


def settle_window(variant, cl_max=None) -> float:
    """Window per edge: 40 us up to a 1 nF largest load, growing with sqrt(cl_max) above it
    (126 us for 10 nF), so a slow large-CL edge still gets a number instead of 'not settled'."""
    cl_max = variant.cl_max if cl_max is None else cl_max
    return round(SETTLE_WINDOW * max(1.0, (cl_max / 1e-9) ** 0.5), 6)


def cl_points(variant, full: bool) -> list:
    """Class ends, 1 nF if inside the class, and (full) the geometric mean."""
    pts = {variant.cl_min, variant.cl_max}
    if variant.cl_min <= 1e-9 <= variant.cl_max:
        pts.add(1e-9)
    if full:
        pts.add(float(f"{variant.cl_geomean:.3g}"))
    return sorted(pts)


def selected_input(variant) -> int:
    """The input the benches route through: the last one, so every SEL bit is driven high (the
    default all-zero code would leave the decoder's other state untested)."""
    return variant.mux_inputs - 1


def open_loop_copy(netlist_text: str) -> str:
    """The same netlist plus a subcircuit `channel_openloop` = channel with two more pins
    (the CORE net itself, amp INN) whose amp instance has its INN on the new pin instead of CORE."""
    m = re.search(r"^\.subckt\s+channel\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("netlist has no .subckt channel")
    pins, body = m.group(1).split(), m.group(2)
    lines, done = [], False
    for ln in body.splitlines():
        toks = ln.split()
        if toks and not done and toks[0].upper().startswith("X"):
            model_at = next((i for i, t in enumerate(toks) if "=" in t), len(toks)) - 1
            if toks[model_at] == "amp":
                inp, inn, out = toks[1:4]
                if inn != out:
                    raise ValueError(f"amp instance not in unity gain: {ln}")
                core = out
                toks[2] = "INN_OPEN"
                ln = " ".join(toks)
                done = True
        lines.append(ln)
    if not done:
        raise ValueError("no amp instance in .subckt channel")
    return (netlist_text + f"\n.subckt channel_openloop {' '.join(pins)} {core} INN_OPEN\n"
            + "\n".join(lines).strip() + "\n.ends\n")


def _sources(variant, sel: int, vdd: float, vcm: float, step: bool, t2: float, thalf: float) -> tuple:
    ins = []
    for i in range(variant.mux_inputs):
        if i == sel and step:
            ins.append(f"Vin{i} IN{i} 0 pulse({vcm - STEP / 2} {vcm + STEP / 2} {T1} 20n 20n {thalf} 1)")
        elif i == sel:
            ins.append(f"Vin{i} IN{i} 0 dc {vcm}")
        else:   # unselected inputs sit 0.1 V away from the selected level: a leaking switch shows
            ins.append(f"Vin{i} IN{i} 0 dc {vcm - STEP}")
    sels = [f"Vsel{j} SEL{j} 0 dc {vdd if (sel >> j) & 1 else 0}" for j in range(variant.sel_bits)]
    return "\n".join(ins), "\n".join(sels)


def run_channel_benches(variant, outdir, full=False, view="schematic", netlist_text=None, quiet=False,
                        corner_names=None, cl_values=None) -> dict:
    """corner_names / cl_values narrow the run (the flat extracted channel is ~30x slower to simulate)."""
    from whittle.netlist.channel import build_channel
    from whittle.sizing.amp import input_cm

    spec = load_spec()
    work = Path(outdir).resolve() / ("channel_bench" if view == "schematic" else f"channel_bench_{view}")
    work.mkdir(parents=True, exist_ok=True)
    if netlist_text is None:
        netlist_text = build_channel(variant).sim_spice()
    dut = work / "dut_channel.spice"
    try:
        dut.write_text(open_loop_copy(netlist_text))
        loop_ok = True
    except ValueError:
        # a flat (extracted) channel has no amp instance whose INN could be freed: the loop-gain
        # bench needs the hierarchy, so the extracted view measures settling only
        dut.write_text(netlist_text)
        loop_ok = False
    corners = spec.pick(corner_names, full)
    cls = list(cl_values) if cl_values else cl_points(variant, full)
    cl_list = " ".join(spice_num(c) for c in cls)
    sel = selected_input(variant)
    nodes = " ".join([f"IN{i}" for i in range(variant.mux_inputs)] + [f"SEL{j}" for j in range(variant.sel_bits)]
                     + ["PAD", "VDD", "VSS"])
    window = settle_window(variant, max(cls))
    t2 = T1 + window + 20e-9
    decks, meta = [], []
    # step ceiling window/400 (0.1 us in a 40 us window) resolves 1 % settling; window/2000 made the flat
    # extracted highcap channel run past its 900 s timeout (measured: 289 s at window/400)
    for c in corners:
        vcm = input_cm(c.vdd)
        common = dict(libs=corner_libs(c.mos, c.cap, c.res), temp=c.temp, dut=dut, vdd=c.vdd, dut_nodes=nodes,
                      cl_list=cl_list)
        ins, sels = _sources(variant, sel, c.vdd, vcm, True, t2, window)
        decks.append((fill("channel_step.sp", in_sources=ins, sel_sources=sels, t1=T1, t2=t2,
                           tstop=t2 + window, tstep=f"{window / 400:.3g}", wave_points=WAVE_POINTS, **common), work / c.name / "step", "step"))
        meta.append((c.name, "step"))
        if not loop_ok:
            continue
        ins, sels = _sources(variant, sel, c.vdd, vcm, False, t2, window)
        decks.append((fill("channel_loop.sp", in_sources=ins, sel_sources=sels, ppd=50 if full else 20,
                           fstart=10, **common), work / c.name / "loop", "loop"))
        meta.append((c.name, "loop"))
    t0 = time.time()
    results = run_many(decks, progress=f"{variant.name} channel")
    wall = {"channel_suite_wall": round(time.time() - t0, 2),
            "channel_suite_cpu_total": round(sum(r.wall_s for r in results), 2)}
    broken = [f"{c}/{k}" for (c, k), r in zip(meta, results) if r.returncode != 0 or not r.results]
    if broken:
        raise RuntimeError(f"channel bench: ngspice failed for {broken}; logs under {work}")
    raw = {}
    for (corner, kind), r in zip(meta, results):
        raw.setdefault(corner, {}).update({k: v for k, v in r.results.items()})
        wall[f"channel_{kind}_{corner}"] = round(r.wall_s, 2)
    figures = {}
    for corner, res in raw.items():
        for cl in cls:
            k = spice_num(cl)
            figures.setdefault(corner, {})[k] = {
                "settle_rise_us": _settled(res.get(f"set_rise_{k}"), window),
                "settle_fall_us": _settled(res.get(f"set_fall_{k}"), window),
                "overshoot_rise_pct": _pct(res.get(f"ovs_rise_{k}")),
                "pm_deg": _round(res.get(f"pm_{k}"), 1), "ugf_kHz": _round(_div(res.get(f"ugf_{k}"), 1e3), 1),
                "t0_dB": _round(res.get(f"t0_{k}"), 1)}
    bench = {"view": view, "settle_window_us": round(window * 1e6, 1), "selected_input": f"IN{sel}", "step_V": STEP,
             "pm_method": "loop broken at the amp INN gate in a bench-only copy of the channel netlist "
                          "(1 GH DC closure, 1 F AC injection); PM = 180 + phase(-v(CORE)/v(INN)) at |T| = 1",
             "settle_method": "last 1 mV (1 % of 0.1 V) crossing at PAD after each edge, "
                             f"{window * 1e6:.0f} us window per edge; "
                             "null = not settled inside the window",
             "figures": figures}
    if not loop_ok:
        bench["pm_method"] = "not measured: the flat extracted channel has no amp instance to break the loop at"
    unsettled = [f"{corner}/{k}" for corner, d in figures.items() for k, f in d.items()
                 if any(v is None for v in (f["settle_rise_us"], f["settle_fall_us"]) + ((f["pm_deg"],) if loop_ok else ()))]
    bench["unsettled"] = unsettled
    (work / "results.json").write_text(json.dumps({"variant": variant.name, "full": bool(full), "raw": raw,
                                                   "bench": bench}, indent=1, default=str))
    set_block(variant, "channel", **{"bench" if view == "schematic" else f"bench_{view}": bench}, bench_wall_s=wall)
    if not quiet:
        print(f"  channel {variant.name} (IN{sel} -> PAD, {view}):")
        for corner, d in figures.items():
            for k, f in d.items():
                print(f"    {corner:12s} CL={k:6s} settle rise {f['settle_rise_us']} us, fall {f['settle_fall_us']} us,"
                      f" overshoot {f['overshoot_rise_pct']} %, PM {f['pm_deg']} deg, UGF {f['ugf_kHz']} kHz")
        if unsettled:
            print(f"    not settled inside the {window * 1e6:.0f} us window, or no unity crossing: {unsettled}")
    # rc 0: these are channel figures, not spec rows; a broken simulation raises above
    return {"rc": 0, "figures": figures, "unsettled": unsettled, "results": raw, "wall_s": wall, "bench": bench}


def _ok(v):
    return v is not None and v == v and abs(v) != float("inf")


def _round(v, n):
    return round(v, n) if _ok(v) else None


def _div(v, d):
    return v / d if _ok(v) else None


def _settled(v, window):
    """Settling time in us, None when the output is still outside the band at the window's end
    (the last crossing then sits at the window end: no settling time; the last 5 % count as the end)."""
    return _us(v) if _ok(v) and v < 0.95 * window else None


def _us(v):
    return round(v * 1e6, 3) if _ok(v) else None


def _pct(v):
    return round(v * 100, 2) if _ok(v) else None
