"""Planted faults: each must fail its check (the sign-off wrappers cannot pass a broken cell).
The clean versions of the same cells pass in tests/test_layout_primitives.py (the sweep)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.cell import draw
from whittle.layout.layers import box, li, min_space
from whittle.layout.mos import nmos
from whittle.layout.sweep import inverter
from whittle.layout.layers import new_layout
from whittle.netlist.circuit import Circuit
from whittle.signoff.drc import run_drc
from whittle.signoff.lvs import run_lvs


def _write(prim, tmp_path, spice_circuit=None):
    gds = tmp_path / f"{prim.cell.name}.gds"
    spice = tmp_path / f"{prim.cell.name}.spice"
    prim.write(gds)
    spice.write_text((spice_circuit or prim.circuit).lvs_spice())
    return gds, spice


def test_drc_catches_spacing_below_rule(tmp_path):
    p = nmos(1, 0.13)
    g = p.pin("G").box
    gap = min_space("Metal1") - 10           # 0.17 um: one grid step under M1.b
    draw(p.cell, "Metal1", box(g.right + gap, g.bottom, g.right + gap + 300, g.top))
    r = run_drc(_write(p, tmp_path)[0], p.cell.name, tmp_path / "drc")
    assert r.total >= 1 and r.per_rule.get("M1.b", 0) >= 1, r.summary()


def test_lvs_catches_mis_sized_device(tmp_path):
    p = nmos(1.2, 0.13, name="mn")                 # layout drawn at W = 1.2 um
    ref = Circuit("mn", ["D", "G", "S", "B"])
    ref.add("M1", "nmos", ("D", "G", "S", "B"), w=1.0e-6, l=0.13e-6)   # netlist says 1.0 um
    gds, spice = _write(p, tmp_path, ref)
    r = run_lvs(gds, spice, "mn", tmp_path / "lvs")
    assert not r.match
    assert "W=1.2" in r.report and "W=1 " in r.report, r.report


def test_lvs_catches_open_net(tmp_path):
    ly = new_layout()
    p = inverter(ly, name="inv_open")
    # cut the drain-to-drain Metal2 wire between the two transistors
    m2 = li(ly, "Metal2")
    reg = db.Region(p.cell.shapes(m2))
    n_top = min(s.box.bottom for s in p.pins if s.net == "VDD")
    cut = db.Region(db.Box(-10_000, n_top - 1200, 10_000, n_top - 900))
    p.cell.shapes(m2).clear()
    p.cell.shapes(m2).insert(reg - cut)
    gds, spice = _write(p, tmp_path)
    r = run_lvs(gds, spice, "inv_open", tmp_path / "lvs")
    assert not r.match, r.report


def test_lvs_catches_short(tmp_path):
    p = nmos(1, 0.13, name="mn_short")
    g, s = p.pin("G").box, p.pin("S").box
    # gate bar to source bus, around the left of the device on Metal1
    draw(p.cell, "Metal1", box(s.left - 500, s.bottom, s.left + 10, g.top))
    draw(p.cell, "Metal1", box(s.left - 500, g.bottom, g.left + 10, g.top))
    gds, spice = _write(p, tmp_path)
    r = run_lvs(gds, spice, "mn_short", tmp_path / "lvs")
    assert not r.match, r.report
