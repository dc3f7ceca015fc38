"""ESD-cell bench suite: added pad capacitance over the signal range, protected-node excursion with
+-10 mA and +-class current injected at PAD (corner temperature and 85 C) and swept from 0.1 mA to
twice the class current (corner temperature; <corner>/clamp/sweep_pos.txt, sweep_neg.txt), 85 C leakage
(benches/esd_*.sp), at the spec corners in parallel with the matching cornerDIO section; the kit's
own pad-diode peers once at typ (benches/esd_peer.sp). Results and tables in
build/<variant>/esd_bench/<view>/, spec rows through the checker.

The DUT is the subcircuit `esd` included from a file; view="extracted" with netlist_text re-runs
the same benches on an extracted netlist."""
from __future__ import annotations

import json
import time
from pathlib import Path

from whittle.netlist.esd import build_esd
from whittle.signoff.check import check
from whittle.signoff.report import set_block
from whittle.sim.ngspice import PDK_ROOT, fill, run_many
from whittle.sizing.esd import libs_for
from whittle.spec import load_spec

BENCHES = ("cap", "clamp", "leak")
KIT_IO_GDS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
KIT_PEER_CELLS = ("sg13g2_DCPDiode", "sg13g2_DCNDiode", "sg13g2_SecondaryProtection", "sg13g2_IOPadAnalog")


def kit_peer_areas() -> dict:
    """Bounding-box area [um^2] of the kit's pad-diode cells in its IO library GDS (peers only)."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(str(KIT_IO_GDS))
    out = {}
    for name in KIT_PEER_CELLS:
        cell = lay.cell(name)
        if cell is not None:
            b = cell.dbbox()
            out[name] = {"w_um": round(b.width(), 3), "h_um": round(b.height(), 3), "area_um2": round(b.width() * b.height(), 1)}
    return out
N_CAP_POINTS = 7   # PAD bias points over 0 .. VDD
SWEEP_STEP_A = 1e-4      # clamp sweep: 0.1 mA steps from 0.1 mA ...
SWEEP_TO_CLASS = 2.0     # ... to twice the class current, each polarity (DC sweep: milliseconds)


def bench_values(variant, corner, dut_file: Path) -> dict:
    vdd = corner.vdd
    vlist = " ".join(f"{vdd * k / (N_CAP_POINTS - 1):.4g}" for k in range(N_CAP_POINTS))
    return {"libs": libs_for(corner), "dut_file": str(dut_file), "temp": corner.temp, "vdd": vdd,
            "vmid": round(vdd / 2, 6), "vlist": vlist, "vdd_plus": round(vdd + 0.8, 6), "i_cls": f"{variant.esd['current_mA'] * 1e-3:g}",
            "i_sweep_step": f"{SWEEP_STEP_A:g}",
            "i_sweep_max": f"{SWEEP_TO_CLASS * variant.esd['current_mA'] * 1e-3:g}"}


def run_esd_benches(variant, outdir, full: bool = False, view: str = "schematic", netlist_text: str | None = None,
                    quiet: bool = False, peers: bool = True, corner_names=None) -> dict:
    spec = load_spec()
    corners = spec.pick(corner_names, full)
    work = Path(outdir) / "esd_bench" / view
    work.mkdir(parents=True, exist_ok=True)
    if netlist_text is None:
        netlist_text = build_esd(variant).sim_spice()
    dut_file = work / "esd_dut.spice"
    dut_file.write_text(netlist_text)
    decks, keys = [], []
    for c in corners:
        vals = bench_values(variant, c, dut_file)
        for b in BENCHES:
            decks.append((fill(f"esd_{b}.sp", **vals), work / c.name / b, f"esd_{b}"))
            keys.append((c.name, b))
    if peers:
        typ = spec.corner("typ")
        decks.append((fill("esd_peer.sp", **bench_values(variant, typ, dut_file)), work / "peer", "esd_peer"))
        keys.append(("peer", "peer"))
    t0 = time.time()
    res = run_many(decks, progress="" if quiet else f"esd {variant.name}")
    wall = time.time() - t0
    results = {k: {} for k in [c.name for c in corners] + (["peer"] if peers else [])}
    failed_decks = []
    for (cn, b), r in zip(keys, res):
        if r.returncode != 0 or not r.results:
            failed_decks.append(f"{cn}/{b}")
        results[cn].update(r.results)
        results[cn][f"wall_{b}_s"] = round(r.wall_s, 2)
    if peers:
        try:
            results["peer"]["kit_cell_areas"] = kit_peer_areas()
        except Exception as exc:   # the GDS is only a peer: its absence must not stop the benches
            results["peer"]["kit_cell_areas"] = {}
            print(f"kit IO GDS not read: {exc}")
    meas = []
    nan = float("nan")
    for c in corners:
        rr = results[c.name]
        meas.append(("esd_cap", c.name, rr.get("cap_max", nan) * 1e12, "max over PAD 0..VDD, 1 MHz"))
        clamp = max(rr.get("clamp_pos_10mA", nan), rr.get("clamp_neg_10mA", nan))
        meas.append(("esd_clamp_10mA", c.name, clamp, f"worse of +-10 mA at {c.temp:g} C"))
    table = _table(variant, corners, results)
    (work / "results.json").write_text(json.dumps({"variant": variant.name, "view": view, "results": results},
                                                  indent=1))
    (work / "table.md").write_text("\n".join(table) + "\n")
    if not quiet:
        print("\n".join(table))
    set_block(variant, "esd", bench_wall_s={f"esd_{view}": round(wall, 2)})
    rc = check(variant, "esd", view, meas, quiet=quiet)
    if failed_decks:
        print(f"esd benches that produced no result: {failed_decks}")
        rc = 1
    return {"rc": rc, "results": results, "table": table, "measurements": meas, "wall_s": wall}


def _f(v, scale=1.0, fmt="{:.3g}"):
    return "n/a" if v is None or v != v else fmt.format(v * scale)


def _table(variant, corners, results) -> list:
    cls = variant.esd
    lines = [f"# ESD cell, class {variant.esd_class} ({cls['current_mA']:g} mA, {cls['max_cap_pF']:g} pF) "
             f"({variant.name})",
             "| corner | cap max [pF] | cap min [pF] | R PAD-CORE [Ohm] | +10 mA [V] | -10 mA [V] | +I_cls [V] | -I_cls [V] "
             "| +10 mA 85C [V] | -10 mA 85C [V] | +I_cls 85C [V] | -I_cls 85C [V] | leak 85C [nA] |",
             "|" + "---|" * 13]
    for c in corners:
        r = results[c.name]
        lines.append(f"| {c.name} | {_f(r.get('cap_max'), 1e12)} | {_f(r.get('cap_min'), 1e12)} | "
                     f"{_f(r.get('r_series'))} | "
                     + " | ".join(_f(r.get(k)) for k in ("clamp_pos_10mA", "clamp_neg_10mA", "clamp_pos_cls",
                                                          "clamp_neg_cls", "clamp_pos_10mA_85", "clamp_neg_10mA_85",
                                                          "clamp_pos_cls_85", "clamp_neg_cls_85"))
                     + f" | {_f(r.get('leak_85'), 1e9)} |")
    if "peer" in results:
        p = results["peer"]
        areas = p.get("kit_cell_areas", {})
        lines += ["", "# kit peers at typ, 27 C (kit models; capacitance worst over PAD 0..VDD)",
                  "| peer | cap [pF] | excursion at 10 mA [V] |", "|---|---|---|",
                  f"| diodevdd_2kv (sg13g2_esd.lib) | {_f(p.get('cap_diodevdd_2kv'), 1e12)} | "
                  f"{_f(p.get('clamp_diodevdd_2kv_10mA'))} |",
                  f"| diodevss_2kv (sg13g2_esd.lib) | {_f(p.get('cap_diodevss_2kv'), 1e12)} | "
                  f"{_f(p.get('clamp_diodevss_2kv_10mA'))} |",
                  f"| diodevdd_4kv (sg13g2_esd.lib) | {_f(p.get('cap_diodevdd_4kv'), 1e12)} | - |",
                  f"| diodevss_4kv (sg13g2_esd.lib) | {_f(p.get('cap_diodevss_4kv'), 1e12)} | - |",
                  f"| IO-pad DCP+DCN diodes, antenna models (both polarities) | {_f(p.get('cap_iopad_diodes'), 1e12)} | "
                  f"+{_f(p.get('clamp_iopad_dp_10mA'))} / -{_f(p.get('clamp_iopad_dn_10mA'))} |"]
        lines += [f"| our diode stripe 0.6 x 10 um, 0.8 V beyond the rail (antenna models) | - | "
                  f"dpantenna {_f(p.get('stripe_dp_i_0v8'), 1e6)} uA / dantenna {_f(p.get('stripe_dn_i_0v8'), 1e6)} uA |"]
        lines += ["", "# kit IO-library cells (bounding box from sg13g2_io.gds)", "| cell | w x h [um] | area [um2] |",
                  "|---|---|---|"] + [f"| {n} | {a['w_um']} x {a['h_um']} | {a['area_um2']} |" for n, a in areas.items()]
    return lines
