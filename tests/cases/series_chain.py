"""A 3-PMOS series chain drawn as one serpentine (whittle.layout.stacks.chain_prim): the inner source/drain
joints are plain diffusion with no contact. A Metal1 strap of the gate net runs over the Activ bends (metal
over diffusion is no connection), the trap that once put the inner joints onto the gate/metal net."""
from __future__ import annotations

from pathlib import Path

from whittle.layout.stacks import chain_prim
from whittle.layout.cell import draw as paint, label_net
from whittle.layout.layers import box, new_layout, rule, um2dbu
from whittle.layout.mos import M1_SPACE


def series_chain(outdir, name="chain3", n=3, w=0.15, l=2.0):
    ly = new_layout()
    pr = chain_prim("pmos", w, l, n, name, ly)
    cell = pr.cell
    wd, lg = um2dbu(w), um2dbu(l)
    ext = rule("Act_c") + wd
    pitch = wd + rule("Act_b")
    g_bar = pr.pin("G").box
    # gate-net Metal1 from the gate bar down over the left column of bends (x = -ext .. -ext + wd), stopping
    # a Metal1 space above the source pad (which ends at the top of strip 0)
    x0, x1 = -ext, -ext + max(wd, 160)
    paint(cell, "Metal1", box(x0, wd + M1_SPACE, x1, g_bar.top))
    paint(cell, "Metal1", box(x0, g_bar.bottom, g_bar.right, g_bar.top))
    for p in pr.pins:
        label_net(cell, p.net, p.metal, p.box)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{name}.gds"
    ly.write(str(gds))
    return gds, name, {"lvs": pr.circuit.lvs_spice(), "n": n, "pitch": pitch}
