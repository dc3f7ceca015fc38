"""The specification table: every brief row present, limits never looser than the brief
without a written reason, margins computed with the right sign."""
import pytest
import yaml

from whittle.spec import load_spec
from whittle.spec.table import ROW_IDS, SPEC_FILE, SpecRow


def test_all_brief_rows_present():
    spec = load_spec()
    assert set(ROW_IDS) <= set(spec.rows)
    for r in spec.rows.values():
        assert r.unit and r.figure and r.corners and r.brief


def test_limit_changes_carry_a_reason():
    for r in yaml.safe_load(SPEC_FILE.read_text())["rows"]:
        if r["limit"] != r["brief"]:
            assert len(r.get("reason", "")) > 40, r["id"]


def test_corners_named_in_ci_exist_and_cover_extremes():
    spec = load_spec()
    ci = spec.corner_set(full=False)
    assert ci[0].name == "typ" and len(ci) >= 3
    assert {c.mos for c in ci} >= {"mos_tt", "mos_ss", "mos_ff"}
    assert {c.vdd for c in ci} >= {1.08, 1.32}
    assert len(spec.corner_set(full=True)) > len(ci)


@pytest.mark.parametrize("rid,good,bad", [("dc_gain", 95, 85), ("amp_current", 6, 9),
                                          ("mux_ron", 4.0, 6.0), ("esd_clamp_10mA", 0.8, 1.2)])
def test_margin_sign(rid, good, bad):
    row = load_spec().row(rid)
    assert row.passes(good) and row.margin(good) > 0
    assert not row.passes(bad) and row.margin(bad) < 0
    assert not row.passes(float("nan"))


def test_phase_margin_typ_vs_corner():
    row = load_spec().row("phase_margin")
    assert row.passes(55, "ss_lv_cold") and not row.passes(55, "typ")


def test_unreasoned_change_is_refused(tmp_path):
    data = yaml.safe_load(SPEC_FILE.read_text())
    data["rows"][2]["limit"] = {"min": 60.0}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(ValueError, match="without a written reason"):
        load_spec.__wrapped__(str(p))
