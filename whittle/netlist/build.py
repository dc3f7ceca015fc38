"""`make netlist`: every block's netlists and schematic views from its one Circuit, checked.

For each block in build/<variant>/: <block>.spice (LVS netlist), <block>_sim.spice (ngspice
subcircuit), <block>.sch / .sym (xschem, whole hierarchy), <block>.svg (drawing); xschem's own
LVS netlist of the schematic must equal <block>.spice device by device."""
from __future__ import annotations

import time
from pathlib import Path

from whittle.netlist.blocks import BLOCK_BUILDERS, available_blocks, build_block
from whittle.netlist.xschem import build_views


def build_one(block: str, variant, outdir: Path) -> list:
    """Write one block's views; returns the list of problems (empty = good)."""
    c = build_block(block, variant)
    if c.name != block:
        return [f"Circuit is named {c.name!r}; the flow's files and top cell need {block!r}"]
    (outdir / f"{block}.spice").write_text(c.lvs_spice())
    (outdir / f"{block}_sim.spice").write_text(c.sim_spice())
    check = build_views(c, outdir)
    return check.differences


def run(variant, outdir) -> int:
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ready = available_blocks()
    rc = 0
    for block in BLOCK_BUILDERS:
        if block not in ready:
            print(f"netlist: {block}: not built yet (no {BLOCK_BUILDERS[block]} or a block it needs)",
                  flush=True)
            rc = rc or 3
            continue
        t0 = time.time()
        try:
            problems = build_one(block, variant, outdir)
        except Exception as exc:   # one broken generator must not hide the state of the others
            problems = [f"{type(exc).__name__}: {exc}"]
        if problems:
            rc = 1
            print(f"netlist: {block}: FAILED ({len(problems)} problem(s)):", flush=True)
            for p in problems:
                print(f"    {p}", flush=True)
        else:
            print(f"netlist: {block}: {block}.spice {block}_sim.spice {block}.sch {block}.sym {block}.svg; "
                  f"xschem LVS netlist matches ({time.time() - t0:.1f} s)", flush=True)
    return rc
