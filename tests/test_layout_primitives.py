"""Every layout primitive over its parameter sweep (whittle.layout.sweep, >= 5 sets per generator)
is DRC-clean under the kit's full deck (main + maximal + antenna, density aside) and matches its
own netlist in the kit's LVS. The sweep is batched: one GDS, one DRC run, one deep LVS run that
compares every cell against its .subckt."""
from __future__ import annotations

import collections
import concurrent.futures

import klayout.db as db
import pytest

from whittle.layout import sweep
from whittle.layout.layers import GRID, RULES, rule
from whittle.signoff.drc import run_drc
from whittle.signoff.lvs import run_lvs


def test_sweep_has_five_sets_per_generator():
    counts = collections.Counter(gen for gen, _fn, _lvs in sweep._cases())
    assert set(counts) == {"mos", "cmim", "rppd", "pairs", "guard", "diode", "route", "stacks"}
    assert all(n >= 5 for n in counts.values()), counts


def test_sweep_drc_clean(tmp_path):
    gds, top, made = sweep.build(tmp_path)
    # every drawn coordinate sits on the 5 nm grid
    ly = db.Layout()
    ly.read(str(gds))
    off = []
    for li in ly.layer_indexes():
        it = ly.cell(top).begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            if any(v % GRID for v in (b.left, b.bottom, b.right, b.top)):
                off.append((ly.get_info(li).to_s(), str(b)))
            it.next()
    assert not off, off[:5]
    r = run_drc(gds, top, tmp_path / "drc")
    assert "DRC_RUN_FAILED" not in r.per_rule, r.log
    if r.total:   # say which sweep cells the markers fall in
        from whittle.signoff.drc import markers
        cells = {}
        topc = ly.cell(top)
        for inst in topc.each_inst():
            cells[inst.cell.name] = inst.dbbox()
        where = sorted({(rule, n) for rule, b in markers(r.report) for n, cb in cells.items() if cb.overlaps(b) or cb.contains(b.center())})
        pytest.fail(f"sweep DRC: {r.summary()}; in {where[:20]}")


def test_sweep_lvs_match(tmp_path):
    gds, top, made = sweep.build(tmp_path)
    net = sweep.batch_netlist(made, top, tmp_path / "sweep_all.spice")
    checked = [m for m in made if m[2] is not None]
    assert len(checked) >= 40
    r = run_lvs(gds, net, top, tmp_path / "lvs")
    assert r.match, r.report


def test_rule_values_come_from_the_kit():
    assert rule("Cnt_a") == round(RULES["Cnt_a"] * 1000) == 160
    assert GRID == 5


def test_render_png(tmp_path):
    from whittle.layout.mos import nmos
    from whittle.layout.render import render_cell
    p = nmos(2, 0.5, 2)
    png = tmp_path / "n.png"
    render_cell(p.cell, png, 400)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 2000


def test_area_table_against_kit_pcells(tmp_path):
    """The area table runs the kit's PCells; our cmim is the kit's footprint exactly and every
    device primitive has a kit peer (ratio >= 1: ours add ties, gate contacts and routing)."""
    from whittle.layout.area_table import table
    text = table(tmp_path)
    rows = [l.split("|") for l in text.splitlines() if l.startswith("| ") and "---" not in l][1:]
    by_cell = {r[2].strip().strip("`"): r for r in rows}
    assert by_cell["cmim_w5_l5"][6].strip() == "1.00"
    for gen in ("mos", "cmim", "rppd", "pairs", "diode"):
        ratios = [float(r[6]) for r in rows if r[1].strip() == gen]
        assert len(ratios) >= 5 and all(x >= 0.99 for x in ratios), (gen, ratios)
