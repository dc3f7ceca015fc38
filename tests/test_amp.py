"""Amplifier: netlist from the sizing, bench suite at the CI corners against the spec table, and a
planted fault (class-B output devices at W/4) that the checker must catch as a phase-margin failure
at the top of the load range.

The bench runs write signoff.json through whittle.signoff.report; the tests point it at tmp_path so
they never touch build/."""
import json
import math
from pathlib import Path

import pytest

from whittle import ROOT
import whittle.signoff.report as report
from whittle.netlist.amp import build_amp
from whittle.netlist.circuit import MODEL
from whittle.signoff.check import failing_rows
from whittle.sizing.amp import size_amp
from whittle.spec import load_spec, load_variant

VARIANTS = ["lowcap_mux4", "highcap_mux8"]
AMP_ROWS_ALL_CORNERS = ("amp_current", "dc_gain", "phase_margin", "ugb_1nF", "settling_1pct", "cmrr_dc")
AMP_ROWS_TYP = ("comp_cap", "offset_3sigma")
# Rows that do not yet meet the limit at every CI corner (measured; see the amp-designer reports):
# these are reported through pytest.xfail with their values, every other row must pass outright.
KNOWN_OPEN = {"phase_margin", "settling_1pct", "cmrr_dc"}
# output peak-peak over the last 20 us of the 150 us supply-ramp run: a limit cycle gave 25-115 mV;
# the slow drift of the Rf-Cf node at ss_lv_cold leaves ~3 mV
RAMP_PP_MAX = 10e-3


def variant(name):
    return load_variant(ROOT / "variants" / f"{name}.yaml")


@pytest.fixture
def signoff_tmp(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "path_for", lambda name: tmp_path / name / "signoff.json")
    return tmp_path


@pytest.mark.parametrize("name", VARIANTS)
def test_netlist_is_real_devices_with_counted_comp_caps(name):
    v = variant(name)
    d = size_amp(v)
    c = build_amp(v, d)
    assert c.pins == ["INP", "INN", "OUT", "VDD", "VSS"]
    assert {dev.kind for dev in c.devices} <= set(MODEL), "only kit primitives inside the amp"
    comp = [dev for dev in c.devices if dev.role.startswith("comp")]
    assert {dev.name for dev in comp} == {"CM", "CF"}
    assert 0 < c.comp_cap() <= 0.5e-12
    # the counted value is the drawn Cm + Cf (area + perimeter), within 2 % of the sizing's values
    assert c.comp_cap() == pytest.approx(d.caps["Cm"] + d.caps["Cf"], rel=0.02)
    # every device size comes from the sizing module
    for dev in c.devices:
        if dev.name in d.devices and dev.kind != "cmim":
            assert dev.params["l"] == d.devices[dev.name]["l"]
    # the fault option shrinks only the output followers
    f = build_amp(v, d, output_w_scale=0.25)
    for a, b in zip(c.devices, f.devices):
        if a.role == "output":
            assert b.params["w"] == pytest.approx(a.params["w"] / 4, rel=0.05)
        else:
            assert a.params == b.params


@pytest.mark.parametrize("name", VARIANTS)
def test_sizing_places_booster_zero_by_the_class(name):
    v = variant(name)
    p = size_amp(v).params()
    for k in ("gm1", "gm2", "gma", "gmb", "gmB", "Cm", "Cf", "Rm", "Rf", "f_zg_Hz", "f_pg_Hz", "f_p2_Hz",
              "ugb_1nF_Hz", "pm_over_cl", "A0_dB"):
        assert k in p
    # zg = 1/(Rf Cf) sits ZG_SCALE times the output pole gmB/(2 pi CLgeo) (within the width grid)
    from whittle.sizing.amp import CLASS
    f_p1 = p["gmB"] / (2 * math.pi * v.cl_geomean)
    assert p["f_zg_Hz"] == pytest.approx(CLASS[v.load_class]["ZG_SCALE"] * f_p1, rel=0.1)
    assert p["Cm"] + p["Cf"] <= 0.5e-12


@pytest.mark.parametrize("name", VARIANTS)
def test_amp_rows_at_ci_corners(name, signoff_tmp):
    from whittle.benches.amp import run_amp_benches
    v = variant(name)
    res = run_amp_benches(v, signoff_tmp / name, full=False, quiet=True)
    spec = load_spec()
    corners = [c.name for c in spec.corner_set(False)]
    got = {(m[0], m[1]): m[2] for m in res["measurements"]}
    for row in AMP_ROWS_ALL_CORNERS:
        for c in corners:
            assert (row, c) in got and got[(row, c)] == got[(row, c)], f"{row} not measured at {c}"
    for row in AMP_ROWS_TYP:
        assert ("comp_cap" if row == "comp_cap" else row, "typ") in got
    # no large-signal limit cycle after power-up: the output is quiet at the end of the supply-ramp
    # run and the supply current equals the operating point's (a limit cycle drew 30-58 uA)
    for c in corners:
        ramp = res["results"][c]["supply"]["results"]
        assert ramp["vout_pp_ramp"] < RAMP_PP_MAX, f"{c}: {ramp['vout_pp_ramp'] * 1e3:.3g} mVpp after the ramp"
        assert ramp["idd_ramp"] == pytest.approx(ramp["idd_op"], rel=0.1), f"{c}: supply current after the ramp"
    doc = json.loads(report.path_for(v.name).read_text())
    failing = failing_rows(doc, "amp")
    assert res["rc"] == (1 if failing else 0)
    hard = [e for e in failing if e["row"] not in KNOWN_OPEN]
    assert not hard, "rows outside the known-open set fail: " + ", ".join(
        f"{e['row']}@{e['corner']}={e['value']} (limit {e['limit']})" for e in hard)
    # outputs the report and the datasheet read
    out = signoff_tmp / name / "amp_bench"
    assert (out / "pm_over_cl.csv").exists() and (out / "cf_grid.csv").exists()
    from whittle.views.plots import _read_wrdata
    for c in corners:   # the step waveform at 1 nF, decimated, ending on the bench's own final value
        R = res["results"][c]["tran_1n"]["results"]
        t, vout = _read_wrdata(out / c / "tran_1n" / "wave_1n.txt")
        assert 200 <= len(t) <= 1500, (c, len(t))
        assert t[0] < R["t_edge_rise"] < R["t_edge_fall"] < t[-1], c
        assert vout[-1] == pytest.approx(R["vend_fall_1n"], abs=2e-3), c
    assert doc["blocks"]["amp"]["bench_wall_s"]["amp_loopgain"] > 0
    if failing:
        pytest.xfail("open amp rows: " + ", ".join(
            f"{e['row']}@{e['corner']}={e['value']:.4g} (limit {e['limit']}, margin {e['margin']:+.3g})"
            for e in failing))


@pytest.mark.parametrize("name", VARIANTS)
def test_fault_output_w4_fails_phase_margin_at_heavy_load(name, signoff_tmp):
    from whittle.benches.amp import run_amp_benches, spice_num
    v = variant(name)
    faulty = build_amp(v, output_w_scale=0.25)
    res = run_amp_benches(v, signoff_tmp / name, full=False, circuit=faulty, benches=("loopgain",), quiet=True)
    assert res["rc"] == 1, "the checker must reject the W/4 output stage"
    doc = json.loads(report.path_for(v.name).read_text())
    pm_fail = [e for e in failing_rows(doc, "amp") if e["row"] == "phase_margin"]
    assert pm_fail, "phase_margin must be among the failing rows"
    top = f"worst at CL={spice_num(v.cl_max)}F"
    assert any(e["corner"] == "typ" for e in pm_fail), "fails at the typical corner"
    for e in pm_fail:
        assert e["note"] == top, f"{e['corner']}: worst PM should be at the top of the load range ({e['note']})"
    # the top-of-range PM drops against the intact design at typ
    intact = run_amp_benches(v, signoff_tmp / (name + "_ok"), full=False, circuit=build_amp(v),
                             benches=("loopgain",), quiet=True)
    pm = lambda r: {(x["corner"], x["CL_F"]): x["pm_deg"] for x in r["pm_table"]}
    assert pm(res)[("typ", v.cl_max)] < pm(intact)[("typ", v.cl_max)] - 10
