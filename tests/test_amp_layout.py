"""The amplifier layout (whittle.blocks.amp): both variants DRC-clean on the kit deck, LVS-matching
their Circuit, area recorded; planted faults drawn by the same generator must be caught:
OUT shorted to VDD, a net opened and a key device mis-sized fail LVS, a spacing cut fails DRC.
One build of every layout is shared (module fixture); DRC and LVS jobs run in parallel."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from whittle.blocks.amp import draw
from whittle.blocks.build import boundary_area_um2
from whittle.netlist.amp import build_amp
from whittle.signoff.drc import run_drc_many
from whittle.signoff.lvs import run_lvs_many
from whittle.spec.table import load_spec
from whittle.spec.variant import load_variant

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ["lowcap_mux4", "highcap_mux8"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("amp_layout")
    v0 = load_variant(ROOT / "variants" / f"{VARIANTS[0]}.yaml")
    c0 = build_amp(v0)
    pair = next(d for d in c0.devices if d.role == "main_pair")
    faults = {"short": {"short_out_vdd": True}, "open": {"open_net": pair.nodes[0]},
              "missize": {"missize": pair.name}, "spacing": {"spacing_cut": True}}
    cases = {}
    for name in VARIANTS:
        v = load_variant(ROOT / "variants" / f"{name}.yaml")
        c = build_amp(v)
        d = base / name
        d.mkdir()
        (d / "amp.spice").write_text(c.lvs_spice())
        cases[name] = (draw(v, c, d / "amp.gds"), d)
    for f, kw in faults.items():
        d = base / f
        d.mkdir()
        (d / "amp.spice").write_text(c0.lvs_spice())
        cases[f] = (draw(v0, c0, d / "amp.gds", **kw), d)
    drc_jobs = ["lowcap_mux4", "highcap_mux8", "spacing"]
    lvs_jobs = ["lowcap_mux4", "highcap_mux8", "short", "open", "missize"]
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(run_drc_many, [(cases[k][0], "amp", cases[k][1] / "drc") for k in drc_jobs])
        fl = ex.submit(run_lvs_many, [(cases[k][0], cases[k][1] / "amp.spice", "amp", cases[k][1] / "lvs")
                                      for k in lvs_jobs])
        drc, lvs = dict(zip(drc_jobs, fd.result())), dict(zip(lvs_jobs, fl.result()))
    return {"cases": cases, "drc": drc, "lvs": lvs}


@pytest.mark.parametrize("variant", VARIANTS)
def test_amp_drc_clean_and_lvs_match(runs, variant):
    r = runs["drc"][variant]
    assert r.total == 0, r.per_rule
    assert runs["lvs"][variant].match, runs["lvs"][variant].report[:3000]


@pytest.mark.parametrize("fault", ["short", "open", "missize"])
def test_amp_lvs_catches_fault(runs, fault):
    assert not runs["lvs"][fault].match


def test_amp_drc_catches_spacing_cut(runs):
    r = runs["drc"]["spacing"]
    assert r.per_rule.get("M3.b", 0) >= 1, r.per_rule


@pytest.mark.parametrize("variant", VARIANTS)
def test_amp_area_measured(runs, variant):
    area = boundary_area_um2(runs["cases"][variant][0], "amp")
    # a real block: at least the devices' own area (the kit-PCell peer is ~1700 um2)
    assert 1000 < area < 20000


@pytest.mark.parametrize("variant", VARIANTS)
def test_amp_area_within_spec(runs, variant):
    area = boundary_area_um2(runs["cases"][variant][0], "amp")
    assert load_spec().row("amp_area").passes(area, "typ"), area


def test_gds_flow_records_amp_area(tmp_path, monkeypatch):
    """`gds` calls the block's record hook: amp_area (the drawn boundary) and the kit-PCell peer
    area land in signoff.json."""
    import json

    import whittle.blocks.build as build
    from whittle.signoff import report
    monkeypatch.setattr(report, "BUILD", tmp_path)
    monkeypatch.setattr(build, "LAYOUTS", {"amp": "whittle.blocks.amp:draw"})
    v = load_variant(ROOT / "variants" / f"{VARIANTS[0]}.yaml")
    out = tmp_path / v.name
    out.mkdir()
    build.run(v, out)
    blk = json.loads(report.path_for(v.name).read_text())["blocks"]["amp"]
    rows = [e for e in blk["spec"] if e["row"] == "amp_area"]
    assert len(rows) == 1
    assert rows[0]["value"] == pytest.approx(boundary_area_um2(out / "amp.gds", "amp"))
    assert rows[0]["value"] == pytest.approx(blk["area_um2"], abs=0.01)
    assert 1000 < blk["peer_area_um2"] < rows[0]["value"]
