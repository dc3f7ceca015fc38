"""The two shipped variants end to end, as a user gets them from `make`: netlists, xschem views,
schematic benches at every spec corner, GDS, full DRC, LVS, guard-ring rule, extraction and post-layout benches,
LEF, Verilog-A compile and comparison, sign-off and datasheet. Every measured figure is held
against the specification table and printed beside the brief's figure; every failing cell must be
in UNMET.yaml and every listed cell must fail."""
import json

import pytest

from e2e_build import VARIANTS, build_once
from whittle import BUILD, ROOT
from whittle.signoff import unmet
from whittle.spec import load_spec, load_variant

BLOCKS = ["amp", "mux", "esd", "channel"]
# rows measured by benches again on the extracted netlists
EXTRACTED_ROWS = {"amp": ["dc_gain", "phase_margin", "ugb_1nF", "cmrr_dc", "settling_1pct"],
                  "mux": ["mux_ron", "mux_leak_85c"], "esd": ["esd_cap", "esd_clamp_10mA"]}
LAYOUT_ROWS = {"amp_area"}


@pytest.fixture(scope="module", params=VARIANTS)
def built(request):
    res = build_once(request.param)
    signoff = BUILD / request.param / "signoff.json"
    assert signoff.exists(), f"build of {request.param} wrote no signoff.json (rc {res['rc']}):\n" + res["log"][-4000:]
    doc = json.loads((BUILD / request.param / "signoff.json").read_text())
    return request.param, res, doc


def test_build_completes(built):
    name, res, _ = built
    print(f"{name}: build {res['wall_s']} s")
    assert res["rc"] == 0, res["log"][-4000:]


def test_views_exist(built):
    name, _, _ = built
    out = BUILD / name
    for b in BLOCKS:
        for ext in (".spice", ".sch", ".sym", ".svg", "_schematic.png", ".gds", "_layout.png", ".lef"):
            assert (out / f"{b}{ext}").exists(), f"{b}{ext} missing"
    for f in ("amp.va", "channel.va", "datasheet.md", "signoff.json"):
        assert (out / f).exists(), f
    ds = (out / "datasheet.md").read_text()
    assert "amp_current" in ds and "| amp |" in ds
    assert "## Not met yet (UNMET.yaml)" in ds
    for b in BLOCKS:   # both pictures of each block, apart
        assert f"]({b}_schematic.png)" in ds and f"]({b}_layout.png)" in ds, b
    for fig in ("amp_step_waveform", "channel_step_waveform", "amp_pm_cf_grid", "esd_clamp_sweep"):
        assert f"](figures/{fig}.png)" in ds and (out / "figures" / f"{fig}.png").exists(), fig


def test_layouts_clean(built):
    name, _, doc = built
    for b in BLOCKS:
        blk = doc["blocks"][b]
        assert blk["drc_errors"] == 0, f"{b}: DRC {blk.get('drc_per_rule')}"
        assert blk["lvs"] == "match", f"{b}: LVS {blk['lvs']}"
        assert blk["area_um2"] and blk["area_um2"] > 0
    assert doc["blocks"]["esd"].get("guard_ring") == "pass"


def test_every_row_measured_in_both_views(built):
    name, _, doc = built
    spec = load_spec()
    for b, blk in doc["blocks"].items():
        # measured = a value, or the bench's verdict that no valid value exists (a loop gain with
        # right-half-plane poles has no phase margin: whittle.benches.amp.RHP_PHASE_RISE); that row fails
        rows = {(e["row"], e["view"]) for e in blk["spec"]
                if e["value"] is not None or (e["note"] or "").startswith("no valid PM")}
        for e in blk["spec"]:
            if e["value"] is None:
                assert not e["pass"], f"{b}/{e['row']} {e['view']} {e['corner']}: passes without a value"
        for r in spec.for_block(b):
            if r.id in LAYOUT_ROWS:   # measured on the layout itself
                assert (r.id, "extracted") in rows, f"{b}/{r.id}: no layout value"
            else:
                assert (r.id, "schematic") in rows, f"{b}/{r.id}: no schematic value"
        for rid in EXTRACTED_ROWS.get(b, []):
            assert (rid, "extracted") in rows, f"{b}/{rid}: no extracted value"
    # the schematic benches of amp, mux and ESD ran at every corner of the spec table, the post-layout
    # ones at least at the typical corner
    for b in ("amp", "mux", "esd"):
        corners = {e["corner"] for e in doc["blocks"][b]["spec"]
                   if e["view"] == "schematic" and spec.row(e["row"]).corners == ["all"]}
        assert corners == set(spec.corners), f"{b}: schematic corners {sorted(corners)}"
        ext = {e["corner"] for e in doc["blocks"][b]["spec"] if e["view"] == "extracted"}
        assert "typ" in ext, f"{b}: no extracted row at typ"
    # the amp's annotated view (schematic + drawn junctions + the parasitic budget at its worst): every
    # bench row of the amp at every corner of the spec table (issue 13)
    amp = doc["blocks"]["amp"]["spec"]
    for r in spec.for_block("amp"):
        if r.id in LAYOUT_ROWS:
            continue
        got = {e["corner"] for e in amp if e["view"] == "annotated" and e["row"] == r.id
               and (e["value"] is not None or (e["note"] or "").startswith("no valid PM"))}
        want = set(spec.corners) if r.corners == ["all"] else set(r.corners)
        assert got == want, f"amp/{r.id}: annotated corners {sorted(got)}, want {sorted(want)}"


def test_rows_hold_the_spec(built):
    """Prints every row beside the brief; fails on a failing (variant, block, row, view, corner) cell not
    in UNMET.yaml, on a listed cell that passes or was not measured, and on a listed value that no longer
    matches the measurement (whittle.signoff.unmet.compare)."""
    name, _, doc = built
    print(f"\n{name}: {'block':8}{'row':16}{'view':11}{'corner':12}{'brief':>14}{'limit':>14}{'value':>11}{'margin':>10}")
    for b, blk in doc["blocks"].items():
        for e in sorted(blk["spec"], key=lambda e: (e["row"], e["view"], e["corner"])):
            v = "n/a" if e["value"] is None else f"{e['value']:.4g}"
            m = "n/a" if e["margin"] is None else f"{e['margin']:+.3g}"
            print(f"{name}: {b:8}{e['row']:16}{e['view']:11}{e['corner']:12}{e['brief_limit']:>14}"
                  f"{e['limit']:>14}{v:>11}{m:>10} {'PASS' if e['pass'] else 'FAIL'}")
    problems = unmet.compare(unmet.load(), doc)
    assert not problems, f"{name}: the unmet list is not exact:\n" + "\n".join(problems)


def test_variant_records_match_outputs(built):
    name, _, doc = built
    v = load_variant(ROOT / f"variants/{name}.yaml")
    assert doc["mux_inputs"] == v.mux_inputs and doc["load_class"] == v.load_class
