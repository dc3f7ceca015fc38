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


def test_short_corner_set_covers_extremes_and_schematic_runs_every_corner():
    spec = load_spec()
    short = spec.corner_set(full=False)
    assert [c.name for c in short] == spec.post_layout_corners
    assert short[0].name == "typ" and len(short) >= 3
    assert {c.mos for c in short} >= {"mos_tt", "mos_ss", "mos_ff"}
    assert {c.vdd for c in short} >= {1.08, 1.32}
    assert len(spec.corner_set(full=True)) > len(short)
    assert spec.schematic_corners == spec.corner_set(full=True) == list(spec.corners.values())


# the brief's table (tests/fixtures/brief/LIMITS.md, copied by command) -> spec row and bound(s)
BRIEF_ROWS = {"Supply": "supply", "Amplifier current with bias": "amp_current", "DC gain": "dc_gain",
              "Phase margin over the class's CL range": "phase_margin", "UGB at 1 nF": "ugb_1nF",
              "1% settling, 0.1 V step into 1 nF": "settling_1pct", "Total compensation capacitance": "comp_cap",
              "CMRR at DC": "cmrr_dc", "Offset, 3 sigma over 30 Monte Carlo runs": "offset_3sigma",
              "Amplifier area": "amp_area", "Mux on-resistance at mid-rail": "mux_ron",
              "Mux off-leakage at 85 C": "mux_leak_85c", "ESD cell added capacitance": "esd_cap",
              "Protected node with 10 mA injected": "esd_clamp_10mA"}


def _brief_limits():
    import re
    from whittle import ROOT
    d = ROOT / "tests/fixtures/brief"
    import hashlib
    for line in (d / "SHA256SUMS").read_text().splitlines():
        digest, name = line.split()
        assert hashlib.sha256((d / name).read_bytes()).hexdigest() == digest, f"tests/fixtures/brief/{name} changed"
    out = {}
    for line in [ln for ln in (d / "LIMITS.md").read_text().splitlines()[2:] if ln.strip()]:
        fig, lim = [x.strip() for x in line.strip("|").split("|")]
        nums = [float(x) for x in re.findall(r"\d+(?:\.\d+)?", lim.replace("VDD+", ""))]
        if fig == "Supply":
            out[fig] = {"min": nums[0], "max": nums[1]}
        elif fig.startswith("Phase margin"):
            out[fig] = {"min_typ": nums[0], "min_corner": nums[1]}
        elif lim.startswith("at least"):
            out[fig] = {"min": nums[0]}
        else:
            out[fig] = {"max": nums[0]}
    return out


def test_limits_are_the_briefs():
    """Every limit of the spec table is the brief's, number for number (no limit is eased)."""
    brief = _brief_limits()
    assert set(brief) == set(BRIEF_ROWS)
    spec = load_spec()
    for fig, rid in BRIEF_ROWS.items():
        row = spec.row(rid)
        assert row.brief == brief[fig], (rid, row.brief, brief[fig])
        assert row.limit == brief[fig], (rid, row.limit, brief[fig])
    sup = brief["Supply"]
    assert {c.vdd for c in spec.corners.values()} >= {sup["min"], sup["max"]}
    assert all(sup["min"] <= c.vdd <= sup["max"] for c in spec.corners.values())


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
