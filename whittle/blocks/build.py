"""`make gds`: draw every block whose layout generator exists, write build/<v>/<block>.gds, its
picture <block>.png, and the boundary area into signoff.json."""
from __future__ import annotations

import importlib
from pathlib import Path

import klayout.db as kdb

from whittle.blocks import LAYOUTS
from whittle.netlist.blocks import build_block
from whittle.signoff.report import set_block

BOUNDARY = (189, 4)


def boundary_area_um2(gds: Path, top: str) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        raise ValueError(f"{gds}: no prBoundary {BOUNDARY} in {top}")
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox()
    return box.width() * box.height() * ly.dbu ** 2


def draw_block(block, variant, outdir: Path, **faults) -> Path:
    mod, fn = LAYOUTS[block].split(":")
    draw = getattr(importlib.import_module(mod), fn)
    circuit = build_block(block, variant)
    outdir = Path(outdir)
    (outdir / f"{block}.spice").write_text(circuit.lvs_spice())
    return draw(variant, circuit, outdir / f"{block}.gds", **faults)


def run(variant, outdir) -> int:
    rc = 0
    blocks = list(LAYOUTS)
    for i, block in enumerate(blocks, 1):
        mod = LAYOUTS[block].split(":")[0]
        try:
            importlib.import_module(mod)
        except ModuleNotFoundError as exc:
            if exc.name == mod:
                print(f"[gds {i}/{len(blocks)}] {block}: layout generator not built yet")
                rc = rc or 3
                continue
            raise
        print(f"[gds {i}/{len(blocks)}] {block}: drawing", flush=True)
        gds = draw_block(block, variant, outdir)
        area = boundary_area_um2(gds, block)
        set_block(variant, block, area_um2=round(area, 2))
        record = getattr(importlib.import_module(mod), "record", None)
        if record is not None:           # optional per-block hook: spec rows measured on the layout
            record(variant, outdir)
        from whittle.layout.render import render
        render(gds, Path(outdir) / f"{block}_layout.png", topcell=block)
        print(f"  {block}: {gds} ({area:.0f} um2)")
    return rc
