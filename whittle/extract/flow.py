"""`make pex`: for each block GDS in build/<variant>/ run the kit LVS (for device terminals and names), extract
R and C with our engine, write build/<variant>/<block>_extracted.spice (same subcircuit name and pins as the
schematic), a per-net summary, and re-run the block's benches on the extracted netlist (view="extracted")."""
from __future__ import annotations

import importlib
import json
import time
from pathlib import Path

from whittle.benches.run import full_requested
from whittle.extract import engine, netlist

BLOCKS = ("amp", "mux", "esd", "channel")


def extract_block(gds, lvs_netlist, top: str, run_dir, substrate: str = "VSS"):
    """LVS + extraction of one block. Returns (Extraction, extracted spice text, LvsResult). Raises
    RuntimeError when any device terminal lands on a different net than in the kit LVS extraction."""
    from whittle.signoff.lvs import run_lvs
    run_dir = Path(run_dir)
    lvs = run_lvs(gds, lvs_netlist, top, run_dir / "lvs")
    if not lvs.lvsdb:
        raise RuntimeError(f"LVS of {gds} wrote no .lvsdb:\n{lvs.report}")
    ext = engine.extract(gds, top, lvsdb=lvs.lvsdb)
    bad = engine.connectivity_mismatches(ext)
    if bad:     # an extracted netlist wired differently from the LVS layout netlist must not be simulated
        raise RuntimeError(f"extracted connectivity of {top} differs from its LVS extraction "
                           f"({len(bad)} terminals):\n  " + "\n  ".join(bad[:20]))
    text = netlist.extracted_spice(ext, netlist.schematic_pins(Path(lvs_netlist).read_text(), top), top, substrate)
    return ext, text, lvs


def net_summary(ext) -> dict:
    out = {}
    for nm, rc in ext.nets.items():
        others = {}
        for (a, b), c in ext.couplings.items():
            na = next((n for n, r in ext.nets.items() if a in r.nodes), None)
            nb = next((n for n, r in ext.nets.items() if b in r.nodes), None)
            if nm in (na, nb) and na != nb:
                o = nb if na == nm else na
                others[o] = others.get(o, 0.0) + c
        out[nm] = {"nodes": rc.nodes, "c_ground_fF": rc.c_ground * 1e15,
                   "r_max_between_nodes_ohm": max(rc.r_between.values(), default=0.0),
                   "coupling_fF": {k: v * 1e15 for k, v in sorted(others.items(), key=lambda kv: -kv[1])[:8]},
                   "mesh_nodes": rc.mesh_nodes}
    return out


# Post-layout re-runs: the benches whose figures parasitics move. Offset (Monte Carlo of device
# mismatch) and the input range are device properties the R/C network does not change; they are
# taken from the schematic view, which keeps the extracted re-run inside CI's time.
# The flat extracted channel (every net's RC network, ~2400 coupling caps) simulates ~30x slower than
# its schematic: the short form steps it at the typical corner into 1 nF only; FULL=1 runs every corner.
# The same holds for the amp's full RC network (~10x slower than its schematic): the short form
# re-measures loop gain (PM, UGB) and the DC figures (gain, CMRR) at the typical corner; settling
# after extraction is measured on the channel, which contains the amp; FULL=1 re-runs the amp's
# loop-gain, DC, transient and supply benches at every corner.
# the extracted amp: loop gain, DC and the step into 1 nF at typ (the step shows a limit cycle that a loop
# gain with right-half-plane poles hides); every corner with FULL=1
EXTRACTED_BENCH_ARGS = {"amp": {"benches": ("loopgain", "dc", "tran"), "corner_names": ["typ"]},
                        "channel": {"corner_names": ["typ"], "cl_values": [1e-9]}}
EXTRACTED_BENCH_ARGS_FULL = {"amp": {"benches": ("loopgain", "dc", "tran", "supply")}, "channel": {}}


def run(variant, outdir) -> int:
    outdir = Path(outdir)
    rc_all, missing, done = 0, [], []
    for block in BLOCKS:
        gds = outdir / f"{block}.gds"
        lvs_net = outdir / f"{block}.spice"
        if not gds.exists() or not lvs_net.exists():
            missing.append(f"{block} (no {gds.name if not gds.exists() else lvs_net.name})")
            continue
        from whittle.signoff.drc import top_cell_of
        top = top_cell_of(gds)
        t0 = time.time()
        try:
            ext, text, lvs = extract_block(gds, lvs_net, top, outdir / "pex" / block)
        except Exception as exc:          # report and go on with the other blocks
            print(f"pex {block}: FAILED: {exc}")
            rc_all = 1
            continue
        if not lvs.match:
            print(f"pex {block}: LVS does not match; extracted netlist written but flagged\n{lvs.report}")
            rc_all = 1
        out = outdir / f"{block}_extracted.spice"
        out.write_text(text)
        summ = net_summary(ext)
        (outdir / "pex" / block / "nets.json").write_text(json.dumps(
            {"top": top, "cutoff_um": ext.cutoff_um, "warnings": ext.warnings, "nets": summ}, indent=1))
        print(f"pex {block}: {len(ext.nets)} nets, {len(ext.devices)} devices, {len(ext.couplings)} coupling caps, "
              f"{time.time() - t0:.1f} s -> {out}")
        for w in ext.warnings:
            print(f"  warning: {w}")
        for nm in sorted(summ, key=lambda n: -summ[n]["c_ground_fF"])[:10]:
            s = summ[nm]
            print(f"  {nm:16} C_sub {s['c_ground_fF']:8.2f} fF  R_max {s['r_max_between_nodes_ohm']:8.2f} ohm  "
                  f"nodes {len(s['nodes'])}")
        done.append(block)
        try:
            bench = importlib.import_module(f"whittle.benches.{block}")
        except ModuleNotFoundError:
            print(f"pex {block}: no whittle.benches.{block}; benches not re-run")
            continue
        fn = getattr(bench, f"run_{block}_benches", None)
        if fn is None:
            print(f"pex {block}: whittle.benches.{block} has no run_{block}_benches; benches not re-run")
            continue
        try:
            full = full_requested()
            res = fn(variant, outdir, full=full, view="extracted", netlist_text=text, **(EXTRACTED_BENCH_ARGS_FULL if full else EXTRACTED_BENCH_ARGS).get(block, {}))
            brc = res.get("rc", 0) if isinstance(res, dict) else (res or 0)
        except Exception as exc:          # a bench that breaks on the extracted netlist is a failure, not a crash
            print(f"pex {block}: extracted-view benches raised {type(exc).__name__}: {exc}")
            brc = 1
        print(f"pex {block}: extracted-view benches rc={brc}")
        rc_all = rc_all or brc
    if missing:
        print("pex: blocks without layout (not extracted): " + ", ".join(missing))
    if not done:
        print("pex: no block GDS in " + str(outdir) + "; nothing extracted")
        return 3
    return rc_all
