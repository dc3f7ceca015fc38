"""signoff.json and the checker: rows carry limits from the spec table, a failing value makes the
checker exit non-zero, and the CLI's signoff target reports absent rows as failures."""
import json

import pytest

from whittle.signoff import report
from whittle.signoff.check import check
from whittle.spec.variant import parse_variant


@pytest.fixture
def variant(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "BUILD", tmp_path)
    return parse_variant({"name": "t_signoff", "load": {"class": "1-10nF", "cl_min_nF": 1.0, "cl_max_nF": 10.0},
                          "mux_inputs": 2, "esd_class": "light", "supply": {"min_V": 1.08, "max_V": 1.32}})


def test_checker_passes_and_fails(variant, capsys):
    assert check(variant, "amp", "schematic", [("dc_gain", "typ", 95.0), ("amp_current", "typ", 5.0)]) == 0
    assert check(variant, "amp", "schematic", [("dc_gain", "typ", 95.0), ("dc_gain", "ss_lv_cold", 88.0)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and ">= 90 dB" in out
    doc = json.loads(report.path_for("t_signoff").read_text())
    rows = doc["blocks"]["amp"]["spec"]
    # replace_view dropped the first run's rows
    assert {(r["row"], r["corner"]) for r in rows} == {("dc_gain", "typ"), ("dc_gain", "ss_lv_cold")}
    bad = [r for r in rows if not r["pass"]]
    assert len(bad) == 1 and bad[0]["corner"] == "ss_lv_cold" and bad[0]["margin"] == pytest.approx(-2.0)
    for r in rows:
        assert set(r) >= {"row", "view", "corner", "value", "limit", "brief_limit", "margin", "pass"}


def test_nan_is_a_failure(variant):
    assert check(variant, "mux", "schematic", [("mux_ron", "typ", float("nan"))]) == 1


def test_views_kept_apart(variant):
    check(variant, "amp", "schematic", [("dc_gain", "typ", 95.0)])
    check(variant, "amp", "extracted", [("dc_gain", "typ", 94.0)])
    rows = report.load("t_signoff")["blocks"]["amp"]["spec"]
    assert {r["view"] for r in rows} == {"schematic", "extracted"}


def test_signoff_target_counts_absent_rows(variant, tmp_path):
    report.set_block(variant, "amp", drc_errors=0, lvs="match", area_um2=1000.0)
    rc = report.run(variant, tmp_path)
    assert rc == 1  # rows without a bench value are failures, not passes
    doc = report.load("t_signoff")
    assert set(doc["blocks"]) == {"amp", "mux", "esd", "channel"}
    assert doc["blocks"]["amp"]["lvs"] == "match"


def test_supply_row_fails_where_another_row_fails(variant, tmp_path):
    check(variant, "amp", "schematic", [("dc_gain", "typ", 95.0), ("dc_gain", "ss_lv_cold", 88.0)])
    report.run(variant, tmp_path)
    sup = {e["corner"]: e for e in report.load("t_signoff")["blocks"]["channel"]["spec"] if e["row"] == "supply"}
    assert sup["typ"]["pass"] and sup["typ"]["value"] == 1.2
    assert not sup["ss_lv_cold"]["pass"] and "dc_gain" in sup["ss_lv_cold"]["note"]
