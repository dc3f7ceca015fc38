"""Mux (2/4/8 inputs) and ESD cell (light/standard) layouts: the kit's DRC (density aside) finds
nothing, the kit's LVS matches each against circuit.lvs_spice(), and the guard-ring rule script
passes on the real cells. Planted faults: the ESD cell without its guard rings still matches LVS
(the kit's extraction cannot see a ring) but fails the rule script; open and untied rings fail it
for their own reasons; a mux with one switch left out fails LVS.
All DRC (two batch GDS: muxes, ESD cells) and LVS runs go out in parallel, once per session."""
import fcntl
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from whittle.blocks import esd as esd_layout
from whittle.blocks import mux as mux_layout
from whittle.netlist.esd import build_esd
from whittle.netlist.mux import build_mux
from whittle.signoff.drc import run_drc, run_drc_many
from whittle.signoff.guard_rule import check as guard_check
from whittle.signoff.guard_rule import main as guard_main
from whittle.signoff.lvs import run_lvs_many
from whittle.spec.variant import parse_variant

MUX_SIZES = (2, 4, 8)
ESD_CLASSES = ("light", "standard")


def variant(name, mux_inputs=4, esd_class="light"):
    return parse_variant({"name": name, "load": {"class": "0.1-1nF", "cl_min_nF": 0.1, "cl_max_nF": 1.0},
                          "mux_inputs": mux_inputs, "esd_class": esd_class,
                          "supply": {"min_V": 1.08, "max_V": 1.32}}, "tests/test_mux_esd_layout.py")


def batch(cells: dict, path: Path, top: str) -> Path:
    """Several block GDS (each with its own top) as renamed children of one top, side by side,
    so one DRC run covers them all."""
    out = db.Layout()
    out.dbu = 0.001
    t = out.create_cell(top)
    x = 0
    for name, gds in cells.items():
        src = db.Layout()
        src.read(str(gds))
        c = out.create_cell(name)
        c.copy_tree(src.top_cells()[0])
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(x - c.bbox().left, -c.bbox().bottom)))
        x += c.bbox().width() + 20000
    out.write(str(path))
    return path


@pytest.fixture(scope="session")
def signoff(tmp_path_factory):
    """Built and signed off once per session, even under xdist: the first worker does the work
    under a file lock, the others read its result file."""
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):   # workers' basetemps share this session's parent
        root = root.parent
    d = root / "mux_esd_layout"
    done = d / "result.json"
    with open(root / "mux_esd_layout.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            d.mkdir(exist_ok=True)
            done.write_text(json.dumps(_build_and_sign_off(d)))
    return json.loads(done.read_text())


def _build_and_sign_off(d: Path) -> dict:
    cells, lvs_jobs = {}, []
    for n in MUX_SIZES:
        v = variant(f"tlay_mux{n}", n)
        c = build_mux(v)
        gds = mux_layout.draw(v, c, d / f"mux{n}.gds")
        (d / f"mux{n}.spice").write_text(c.lvs_spice())
        cells[f"mux{n}"] = gds
        lvs_jobs.append((f"mux{n}", (gds, d / f"mux{n}.spice", "mux", d / f"lvs_mux{n}")))
    # planted LVS fault: the IN0 nmos switch missing from the layout
    v = variant("tlay_mux2", 2)
    c = build_mux(v)
    bad = mux_layout.draw(v, c, d / "mux2_noMN0.gds", drop_device="MN0")
    lvs_jobs.append(("mux2_noMN0", (bad, d / "mux2.spice", "mux", d / "lvs_mux2_noMN0")))
    for cls in ESD_CLASSES:
        v = variant(f"tlay_esd_{cls}", 4, cls)
        c = build_esd(v)
        (d / f"esd_{cls}.spice").write_text(c.lvs_spice())
        gds = esd_layout.draw(v, c, d / f"esd_{cls}.gds")
        cells[f"esd_{cls}"] = gds
        lvs_jobs.append((f"esd_{cls}", (gds, d / f"esd_{cls}.spice", "esd", d / f"lvs_esd_{cls}")))
        for fault in ("no_guard_ring", "open_guard_ring", "untied_guard_ring"):
            f = esd_layout.draw(v, c, d / f"esd_{cls}_{fault}.gds", **{fault: True})
            cells[f"esd_{cls}_{fault}"] = f
    lvs_jobs.append(("esd_light_no_guard_ring",
                     (cells["esd_light_no_guard_ring"], d / "esd_light.spice", "esd", d / "lvs_esd_noring")))
    mux_batch = batch({k: cells[k] for k in cells if k.startswith("mux")}, d / "drc_mux.gds", "muxes")
    esd_batch = batch({f"esd_{c}": cells[f"esd_{c}"] for c in ESD_CLASSES}, d / "drc_esd.gds", "esds")
    with ThreadPoolExecutor(2) as ex:
        drc_f = ex.submit(run_drc_many, [(mux_batch, "muxes", d / "drc_mux"), (esd_batch, "esds", d / "drc_esd")])
        lvs_f = ex.submit(run_lvs_many, [j for _, j in lvs_jobs])
        drc, lvs = drc_f.result(), lvs_f.result()
    # the kit's klayout run now and then dies with SIGSEGV under load (DRC_RUN_FAILED, no report):
    # run such a batch once more; violations are never retried
    jobs = [(mux_batch, "muxes", d / "drc_mux"), (esd_batch, "esds", d / "drc_esd")]
    drc = [run_drc(*j) if "DRC_RUN_FAILED" in r.per_rule else r for j, r in zip(jobs, drc)]
    return {"cells": {k: str(v) for k, v in cells.items()},
            "drc": {k: {"total": r.total, "summary": r.summary()} for k, r in zip(("mux", "esd"), drc)},
            "lvs": {k: {"match": r.match, "report": r.report} for (k, _), r in zip(lvs_jobs, lvs)}}


def _texts(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    names = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 25:
            for s in top.shapes(li).each():
                if s.is_text():
                    names.add(s.text.string)
    has_boundary = ly.find_layer(189, 4) is not None and not top.shapes(ly.find_layer(189, 4)).is_empty()
    return top.name, names, has_boundary, ly


@pytest.mark.parametrize("block", ["mux", "esd"])
def test_drc_clean(signoff, block):
    r = signoff["drc"][block]
    assert r["total"] == 0, r["summary"]


@pytest.mark.parametrize("name", [f"mux{n}" for n in MUX_SIZES] + [f"esd_{c}" for c in ESD_CLASSES])
def test_lvs_match(signoff, name):
    r = signoff["lvs"][name]
    assert r["match"], r["report"]


@pytest.mark.parametrize("n", MUX_SIZES)
def test_mux_top_and_pins(signoff, n):
    top, names, boundary, _ = _texts(signoff["cells"][f"mux{n}"])
    k = {2: 1, 4: 2, 8: 3}[n]
    want = {f"IN{i}" for i in range(n)} | {f"SEL{j}" for j in range(k)} | {"OUT", "VDD", "VSS"}
    assert top == "mux" and boundary and names == want


@pytest.mark.parametrize("cls", ESD_CLASSES)
def test_esd_top_pins_and_pad_on_top_metal(signoff, cls):
    top, names, boundary, ly = _texts(signoff["cells"][f"esd_{cls}"])
    assert top == "esd" and boundary and names == {"PAD", "CORE", "VDD", "VSS"}
    tm2 = ly.top_cells()[0].shapes(ly.find_layer(134, 25))
    assert [s.text.string for s in tm2.each() if s.is_text()] == ["PAD"]


@pytest.mark.parametrize("cls", ESD_CLASSES)
def test_guard_rule_passes_real_cell(signoff, cls):
    r = guard_check(signoff["cells"][f"esd_{cls}"], "esd")
    n = {"light": 3, "standard": 5}[cls]
    kinds = [s.kind for s in r.stripes]
    assert r.ok, r.report()
    assert kinds.count("dantenna") == n and kinds.count("dpantenna") == n


def test_missing_guard_ring_fails_rule_but_not_lvs(signoff, capsys):
    gds = signoff["cells"]["esd_light_no_guard_ring"]
    assert signoff["lvs"]["esd_light_no_guard_ring"]["match"]     # the kit's LVS does not see it
    assert guard_main([str(gds), "--top", "esd"]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL dantenna") == 3 and out.count("FAIL dpantenna") == 3
    assert "no ptap guard ring" in out and "no ntap guard ring" in out


@pytest.mark.parametrize("cls", ESD_CLASSES)
def test_open_and_untied_rings_fail_rule(signoff, cls):
    r_open = guard_check(signoff["cells"][f"esd_{cls}_open_guard_ring"], "esd")
    r_untied = guard_check(signoff["cells"][f"esd_{cls}_untied_guard_ring"], "esd")
    assert not r_open.ok and all("ring open" in s.why for s in r_open.stripes), r_open.report()
    assert not r_untied.ok and all("not tied" in s.why for s in r_untied.stripes), r_untied.report()


def test_guard_rule_on_a_cell_without_diodes_fails(signoff):
    assert not guard_check(signoff["cells"]["mux2"], "mux").ok


def test_lvs_sees_a_missing_mux_switch(signoff):
    assert not signoff["lvs"]["mux2_noMN0"]["match"]
