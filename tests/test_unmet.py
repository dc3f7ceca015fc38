"""The unmet list (UNMET.yaml, whittle.signoff.unmet): matched per (variant, block, row, view, corner); a
failing cell not listed, a listed cell that passes or was not measured, and a listed value that drifted
from the measurement are each caught; a malformed entry is refused naming the file, entry and field; the
release rule counts attempts with numbers and an analysis note; unbuilt parts are still unbuilt."""
import copy
import importlib

import pytest
import yaml

from whittle import ROOT
from whittle.signoff import unmet
from whittle.signoff.report import spec_entry

ATTEMPTS = [{"what": f"try {i}", "result": f"{40 + i} deg"} for i in range(3)]
BASE = {"variant": "tv", "block": "amp", "row": "phase_margin", "view": "schematic", "corner": "ff_hv_hot",
        "value": 48.8, "limit": ">= 50 deg", "margin": -1.2, "reason": "r",
        "analysis": "docs/unmet.md#annotated-view-heavy-class-phase-margin-at-typ-and-ff_hv_hot", "attempts": ATTEMPTS}


def write(tmp_path, entries):
    p = tmp_path / "UNMET.yaml"
    p.write_text(yaml.safe_dump({"unmet": entries}))
    return p


def doc(*cells):
    """A signoff.json of variant 'tv' with the given (block, row, view, corner, value) cells."""
    d = {"variant": "tv", "blocks": {b: {"spec": []} for b in ("amp", "mux", "esd", "channel")}}
    for b, row, view, corner, value in cells:
        d["blocks"][b]["spec"].append(spec_entry(row, view, corner, value))
    return d


def test_the_shipped_list_loads_and_prints():
    entries = unmet.load()
    lines = unmet.table_lines(entries)
    assert lines[0].split()[:5] == ["variant", "block", "row", "view", "corner"]
    assert any("hv33_channel" in ln for ln in lines) and any("tile4_shared_bias" in ln for ln in lines)
    assert any("rf_trim_codes" in ln for ln in lines) and any("tile4_density_fill_drc" in ln for ln in lines)
    for e in entries:
        if e.kind == "cell":
            assert len(e.attempts) >= 3 and e.reason and e.analysis, e.label()


def test_exact_list_passes(tmp_path):
    entries = unmet.load(write(tmp_path, [BASE]))
    d = doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.8), ("amp", "phase_margin", "schematic", "typ", 61.0))
    assert unmet.compare(entries, d) == []


def test_unlisted_failing_corner_of_a_listed_row_fails(tmp_path):
    """Matched per corner: the same row failing at another corner is not covered by the entry."""
    entries = unmet.load(write(tmp_path, [BASE]))
    d = doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.8), ("amp", "phase_margin", "schematic", "ff_hv_cold", 49.99))
    probs = unmet.compare(entries, d)
    assert len(probs) == 1 and "not in UNMET.yaml: tv/amp/phase_margin/schematic/ff_hv_cold" in probs[0]


def test_same_cell_in_the_other_view_is_not_covered(tmp_path):
    entries = unmet.load(write(tmp_path, [BASE]))
    d = doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.8), ("amp", "phase_margin", "extracted", "ff_hv_hot", 45.0))
    assert len(unmet.compare(entries, d)) == 1


def test_listed_cell_that_passes_fails(tmp_path):
    entries = unmet.load(write(tmp_path, [BASE]))
    probs = unmet.compare(entries, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 50.01)))
    assert len(probs) == 1 and "passes now" in probs[0]


def test_listed_cell_not_measured_fails(tmp_path):
    entries = unmet.load(write(tmp_path, [BASE]))
    probs = unmet.compare(entries, doc(("amp", "phase_margin", "schematic", "typ", 61.0)))
    assert len(probs) == 1 and "not measured" in probs[0]


def test_listed_value_must_match_the_measurement(tmp_path):
    """Within 1 % of the limit (0.5 deg on a 50 deg limit) it is the same figure; beyond, stale."""
    entries = unmet.load(write(tmp_path, [BASE]))
    assert unmet.compare(entries, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.4))) == []
    probs = unmet.compare(entries, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.2)))
    assert len(probs) == 1 and "listed value 48.8, measured 48.2" in probs[0]
    # a cell without a valid value is listed with value null, and a value where none exists is stale
    nul = unmet.load(write(tmp_path, [dict(BASE, value=None, margin=None)]))
    assert unmet.compare(nul, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", float("nan")))) == []
    assert len(unmet.compare(nul, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.8)))) == 1


def test_other_variants_are_not_compared(tmp_path):
    entries = unmet.load(write(tmp_path, [BASE, dict(BASE, variant="other")]))
    assert unmet.compare(entries, doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 48.8))) == []


@pytest.mark.parametrize("field,value,msg", [
    ("row", "pm", "field 'row' is 'pm'; allowed for amp: amp_current"),
    ("view", "layout", "field 'view' is 'layout'; allowed: schematic, annotated, extracted"),
    ("corner", "tt", "field 'corner' is 'tt'; allowed: typ, ss_lv_cold"),
    ("block", "pad", "field 'block' is 'pad'; allowed: amp, mux"),
    ("limit", ">= 49 deg", "the spec table says '>= 50 deg'"),
    ("kind", "maybe", "field 'kind' is 'maybe'; allowed: cell, derived, unbuilt"),
    ("attempts", ["tried"], "field 'attempts' must be a list of {what:, result:} mappings"),
    ("value", "48.8 deg", "field 'value' must be a number or null"),
])
def test_malformed_entries_are_refused_by_name(tmp_path, field, value, msg):
    p = write(tmp_path, [dict(BASE, **{field: value})])
    with pytest.raises(unmet.UnmetError) as exc:
        unmet.load(p)
    assert str(p) in str(exc.value) and "entry 1" in str(exc.value) and msg in str(exc.value)


@pytest.mark.parametrize("field", ["variant", "row", "corner", "value", "limit", "reason", "analysis", "attempts"])
def test_missing_field_is_named(tmp_path, field):
    e = dict(BASE)
    del e[field]
    with pytest.raises(unmet.UnmetError, match=f"entry 1: field '{field}' missing"):
        unmet.load(write(tmp_path, [e]))


def test_an_entry_listed_twice_is_refused(tmp_path):
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.load(write(tmp_path, [BASE, dict(BASE, value=48.7)]))


def test_release_rule(tmp_path):
    """Three attempts with numbers and an existing analysis section stand; two, an attempt without
    numbers, a missing note or heading do not; a derived entry falls with its source; unbuilt never stands."""
    ok = unmet.load(write(tmp_path, [BASE]))
    assert unmet.release_problems(ok) == []
    two = unmet.load(write(tmp_path, [dict(BASE, attempts=ATTEMPTS[:2])]))
    assert "2 recorded attempts with numbers (at least 3)" in unmet.release_problems(two)[0]
    vague = copy.deepcopy(ATTEMPTS)
    vague[0]["result"] = "no better"
    assert "2 recorded attempts" in unmet.release_problems(unmet.load(write(tmp_path, [dict(BASE, attempts=vague)])))[0]
    nodoc = unmet.load(write(tmp_path, [dict(BASE, analysis="docs/nothing.md")]))
    assert "docs/nothing.md does not exist" in unmet.release_problems(nodoc)[0]
    nohead = unmet.load(write(tmp_path, [dict(BASE, analysis="docs/unmet.md#no-such-section")]))
    assert "no heading #no-such-section" in unmet.release_problems(nohead)[0]
    sup = {"kind": "derived", "variant": "tv", "block": "channel", "row": "supply", "view": "schematic",
           "corner": "ff_hv_hot", "value": 1.32, "limit": "1.08..1.32 V", "margin": 0.0, "reason": "r",
           "analysis": "docs/unmet.md#the-supply-row", "attempts": [], "derived_from": ["phase_margin"]}
    assert unmet.release_problems(unmet.load(write(tmp_path, [BASE, sup]))) == []
    probs = unmet.release_problems(unmet.load(write(tmp_path, [dict(BASE, attempts=ATTEMPTS[:2]), sup])))
    assert len(probs) == 2 and "derived from entry 1" in probs[1]
    unb = {"kind": "unbuilt", "id": "x", "variant": "-", "block": "tile", "row": "all", "view": "all",
           "corner": "all", "limit": "brief", "missing": "everything", "reason": "r", "analysis": "docs/unmet.md"}
    assert "not built: everything" in unmet.release_problems(unmet.load(write(tmp_path, [unb])))[0]


def test_release_check_command_fails_on_the_shipped_list(capsys):
    """The shipped list holds the unbuilt next-release parts, so no release is cut."""
    assert unmet.main(["--release"]) == 1
    assert "no release is cut" in capsys.readouterr().out


# each unbuilt entry with what shows it is still unbuilt: a listed part that gets built must leave the list
def _source_lacks(*words):
    text = "".join(p.read_text() for p in (ROOT / "whittle").rglob("*.py")) + \
        "".join(p.read_text() for p in (ROOT / "variants").glob("*.yaml"))
    return not any(w in text for w in words)


def _models():
    from whittle.netlist.circuit import MODEL
    return [str(v) for v in MODEL.values()]


STILL_UNBUILT = {
    "hv33_channel": lambda: not any("sg13_hv" in m for m in _models())
    and not any("3.3" in p.read_text() for p in (ROOT / "variants").glob("*.yaml")),
    "rf_trim_codes": lambda: _source_lacks("rf_code", "rf_trim"),
    "tile4_shared_bias": lambda: importlib.util.find_spec("whittle.blocks.tile") is None,
    "tile4_density_fill_drc": lambda: importlib.util.find_spec("whittle.blocks.tile") is None,
}


def test_unbuilt_parts_are_still_unbuilt():
    ids = {e.id for e in unmet.load() if e.kind == "unbuilt"}
    assert ids == set(STILL_UNBUILT), "every unbuilt entry needs its check here"
    for i in sorted(ids):
        assert STILL_UNBUILT[i](), f"{i} looks built now: take it off UNMET.yaml and hold its rows instead"


def test_sync_writes_measured_values_and_keeps_the_rest(tmp_path):
    p = tmp_path / "UNMET.yaml"
    p.write_text("# header kept\nunmet:\n" + "\n".join(
        "- " + yaml.safe_dump(dict(BASE, corner=c, reason="r"), sort_keys=False).replace("\n", "\n  ").rstrip()
        for c in ("ff_hv_hot", "ff_hv_cold")) + "\n")
    entries = unmet.load(p)
    d = doc(("amp", "phase_margin", "schematic", "ff_hv_hot", 47.5), ("amp", "phase_margin", "schematic", "ff_hv_cold", 50.5))
    assert unmet.sync_values(p, entries, {"tv": d}) == 2          # value and margin of the failing cell only
    text = p.read_text()
    assert text.startswith("# header kept\n")
    after = unmet.load(p)
    assert (after[0].value, after[0].margin) == (47.5, -2.5)
    assert after[1].value == 48.8                                 # passing now: left for a person to remove
    assert len(unmet.compare(after, d)) == 1
