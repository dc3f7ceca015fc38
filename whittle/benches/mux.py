"""Mux bench suite: Ron vs input voltage, 85 C off-leakage, charge injection, crosstalk and
select-to-output delay (benches/mux_*.sp) at the spec corners, in parallel; results and tables in
build/<variant>/mux_bench/<view>/, spec rows through the checker.

The DUT is the subcircuit `mux` included from a file, so the extraction team re-runs the same
benches on an extracted netlist: run_mux_benches(variant, outdir, view="extracted", netlist_text=...)."""
from __future__ import annotations

import json
import time
from pathlib import Path

from whittle.netlist.mux import build_mux, mux_pins
from whittle.signoff.check import check
from whittle.signoff.report import set_block
from whittle.sim.ngspice import corner_libs, fill, run_many
from whittle.sizing.mux import HOLD_CAP, signal_range
from whittle.spec import load_spec

BENCHES = ("ron", "leak", "qinj", "xtalk", "delay")
SELECT_TOL = 0.02  # V: OUT within 20 mV of the selected input (1 MOhm load, Ron ~kOhm)
R_SOURCE = 10e3   # source resistance driving the selected input in the crosstalk bench [Ohm]
DIO_FOR_MOS = {"mos_tt": "dio_tt", "mos_ss": "dio_ss", "mos_ff": "dio_ff", "mos_sf": "dio_tt", "mos_fs": "dio_tt"}


def libs_for(corner) -> str:
    return corner_libs(corner.mos, corner.cap, corner.res, DIO_FOR_MOS.get(corner.mos, "dio_tt"))


def dut_call(n_inputs: int, sel_bits: int) -> str:
    """XDUT line: IN0 -> in0, IN1 -> in1, other inputs -> inoff, SELj -> selj."""
    nodes = {"OUT": "out", "VDD": "vdd", "VSS": "0"}
    for i in range(n_inputs):
        nodes[f"IN{i}"] = f"in{i}" if i < 2 else "inoff"
    for j in range(sel_bits):
        nodes[f"SEL{j}"] = f"sel{j}"
    return "XDUT " + " ".join(nodes[p] for p in mux_pins(n_inputs, sel_bits)) + " mux"


def bench_values(variant, corner, dut_file: Path) -> dict:
    vdd = corner.vdd
    lo, hi = signal_range(vdd)
    rest = "\n".join(f"Vsel{j} sel{j} 0 0" for j in range(1, variant.sel_bits)) or "* (one select bit)"
    return {"libs": libs_for(corner), "dut_file": str(dut_file), "temp": corner.temp, "vdd": vdd,
            "vmid": round(vdd / 2, 6), "vlo": lo, "vhi": round(hi, 6), "vstep": round(vdd / 60, 6),
            "sel_rest": rest, "dut_call": dut_call(variant.mux_inputs, variant.sel_bits),
            "chold": HOLD_CAP, "rsrc": R_SOURCE}


def select_decks(variant, corner, dut_file: Path, work: Path) -> list:
    """One mux_select.sp deck per select code: every input at its own level, OUT must follow IN<code>."""
    n, k, vdd = variant.mux_inputs, variant.sel_bits, corner.vdd
    lo, hi = signal_range(vdd)
    levels = [lo + (hi - lo) * i / (n - 1) for i in range(n)]
    call = "XDUT " + " ".join({**{f"IN{i}": f"in{i}" for i in range(n)}, **{f"SEL{j}": f"sel{j}" for j in range(k)},
                               "OUT": "out", "VDD": "vdd", "VSS": "0"}[p] for p in mux_pins(n, k)) + " mux"
    decks = []
    for code in range(n):
        vals = {"libs": libs_for(corner), "dut_file": str(dut_file), "temp": corner.temp, "vdd": vdd,
                "in_sources": "\n".join(f"Vin{i} in{i} 0 {levels[i]:.4f}" for i in range(n)),
                "sel_sources": "\n".join(f"Vsel{j} sel{j} 0 {vdd if (code >> j) & 1 else 0}" for j in range(k)),
                "dut_call": call, "v_expected": f"{levels[code]:.4f}"}
        decks.append((fill("mux_select.sp", **vals), work / corner.name / f"select{code}", "mux_select"))
    return decks


def run_mux_benches(variant, outdir, full: bool = False, view: str = "schematic", netlist_text: str | None = None,
                    switch_w_scale: float = 1.0, quiet: bool = False, benches=BENCHES + ("select",),
                    corner_names=None) -> dict:
    """Run the mux benches at the named corners (default spec.corner_set(full)); returns {"rc", "results", "table", ...}.
    switch_w_scale is only for planted-fault tests (the DUT is then build_mux(..., switch_w_scale));
    benches narrows the set (the spec rows need "ron" and "leak"; "select" runs at typ only)."""
    spec = load_spec()
    corners = spec.pick(corner_names, full)
    work = Path(outdir) / "mux_bench" / view
    work.mkdir(parents=True, exist_ok=True)
    if netlist_text is None:
        netlist_text = build_mux(variant, switch_w_scale=switch_w_scale).sim_spice()
    dut_file = work / "mux_dut.spice"
    dut_file.write_text(netlist_text)
    decks, keys = [], []
    for c in corners:
        vals = bench_values(variant, c, dut_file)
        if "select" in benches and c.name == "typ":
            sd = select_decks(variant, c, dut_file, work)
            decks += sd
            keys += [(c.name, f"select{code}") for code in range(len(sd))]
        for b in BENCHES:
            if b not in benches:
                continue
            if b == "leak" and c.temp != 85:
                continue   # the leakage row is defined at 85 C: only hot corners
            decks.append((fill(f"mux_{b}.sp", **vals), work / c.name / b, f"mux_{b}"))
            keys.append((c.name, b))
    t0 = time.time()
    res = run_many(decks, progress="" if quiet else f"mux {variant.name}")
    wall = time.time() - t0
    results = {c.name: {} for c in corners}
    failed_decks = []
    for (cn, b), r in zip(keys, res):
        if r.returncode != 0 or not r.results:
            failed_decks.append(f"{cn}/{b}")
        if b.startswith("select"):
            results[cn][f"{b}_err"] = r.get("select_err")
        else:
            results[cn].update(r.results)
        results[cn][f"wall_{b}_s"] = round(r.wall_s, 2)
    sel_errs = [v for rr in results.values() for kk, v in rr.items() if kk.startswith("select") and kk.endswith("_err")]
    if sel_errs:
        results["typ"]["select_err_max"] = max(sel_errs)
        if not max(sel_errs) < SELECT_TOL:
            failed_decks.append(f"select: OUT misses the selected input by {max(sel_errs) * 1e3:.1f} mV")
    meas = []
    for c in corners:
        rr = results[c.name]
        meas.append(("mux_ron", c.name, rr.get("ron_mid", float("nan")) / 1e3, "Ron at VDD/2, IN0 selected"))
        if c.temp == 85:
            meas.append(("mux_leak_85c", c.name, rr.get("leak_sig", float("nan")) * 1e9,
                         f"{variant.mux_inputs - 1} off switches, signal range {signal_range(c.vdd)[0]:g}.."
                         f"{signal_range(c.vdd)[1]:g} V"))
    table = _table(variant, corners, results)
    (work / "results.json").write_text(json.dumps({"variant": variant.name, "view": view,
                                                   "switch_w_scale": switch_w_scale, "results": results}, indent=1))
    (work / "table.md").write_text("\n".join(table) + "\n")
    if not quiet:
        print("\n".join(table))
    set_block(variant, "mux", bench_wall_s={f"mux_{view}": round(wall, 2)})
    rc = check(variant, "mux", view, meas, quiet=quiet)
    if failed_decks:
        print(f"mux benches that produced no result: {failed_decks}")
        rc = 1
    return {"rc": rc, "results": results, "table": table, "measurements": meas, "wall_s": wall}


def _f(v, scale, fmt="{:.3g}"):
    return "n/a" if v is None or v != v else fmt.format(v * scale)


def _table(variant, corners, results) -> list:
    lines = [f"# mux {variant.mux_inputs}:1 ({variant.name}), hold capacitance {HOLD_CAP * 1e12:g} pF, "
             f"crosstalk source {R_SOURCE / 1e3:g} kOhm",
             "| corner | Ron mid [kOhm] | Ron max signal range [kOhm] | Ron max rail [kOhm] | leak 85C signal range [nA]"
             " | selected line total 85C [nA] | leak 85C rail [nA] | injection peak [mV] | charge [fC] | xtalk 1 MHz [dB] | xtalk 10 MHz [dB]"
             " | delay [ns] |", "|" + "---|" * 12]
    for c in corners:
        r = results[c.name]
        lines.append(f"| {c.name} | {_f(r.get('ron_mid'), 1e-3)} | {_f(r.get('ron_sig_max'), 1e-3)} | "
                     f"{_f(r.get('ron_rail_max'), 1e-3)} | {_f(r.get('leak_sig'), 1e9)} | {_f(r.get('leak_total'), 1e9)} | "
                     f"{_f(r.get('leak_rail'), 1e9)} | "
                     f"{_f(r.get('qinj_dv_peak'), 1e3)} | {_f(r.get('qinj_charge'), 1e15)} | "
                     f"{_f(r.get('xtalk_1m_db'), 1, '{:.1f}')} | {_f(r.get('xtalk_10m_db'), 1, '{:.1f}')} | "
                     f"{_f(r.get('delay'), 1e9)} |")
    return lines
