"""Amplifier: netlist from the sizing, bench suite at every spec corner against the spec table, and a
planted fault (class-B output devices at W/4) that the checker must catch as a phase-margin failure
at the top of the load range.

The bench runs write signoff.json through whittle.signoff.report; the tests point it at tmp_path so
they never touch build/."""
import json
import math

import pytest

from whittle import BUILD, ROOT
import whittle.signoff.report as report
from whittle.netlist.amp import build_amp
from whittle.netlist.circuit import MODEL
from whittle.signoff.check import failing_rows
from whittle.sizing.amp import size_amp
from whittle.spec import load_spec, load_variant

VARIANTS = ["lowcap_mux4", "highcap_mux8"]
AMP_ROWS_ALL_CORNERS = ("amp_current", "dc_gain", "phase_margin", "ugb_1nF", "settling_1pct", "cmrr_dc")
AMP_ROWS_TYP = ("comp_cap", "offset_3sigma")
# Cells that do not yet meet their limit are in UNMET.yaml (per corner); every other cell must pass.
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
    # Cm and Cf, and the heavy class's small G1-A cap Cc where the class sets one: all counted
    assert {"CM", "CF"} <= {dev.name for dev in comp} <= {"CM", "CF", "CC"}
    assert ("CC" in {dev.name for dev in comp}) == ("Cc" in d.caps)
    assert 0 < c.comp_cap() <= 0.5e-12
    # the counted value is the drawn Cm + Cf (+ Cc) (area + perimeter), within 2 % of the sizing's values
    assert c.comp_cap() == pytest.approx(sum(d.caps.values()), rel=0.02)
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


def built_amp_bench(name):
    """The amp benches of the end-to-end build (tests/e2e_build.py): what `make` runs, at every spec corner,
    read from build/<v>/ instead of being simulated a second time."""
    from e2e_build import build_once
    build_once(name)
    saved = json.loads((BUILD / name / "amp_bench" / "results.json").read_text())
    doc = json.loads((BUILD / name / "signoff.json").read_text())
    return saved, doc


@pytest.mark.parametrize("name", VARIANTS)
def test_amp_rows_at_every_corner(name):
    saved, doc = built_amp_bench(name)
    assert saved["view"] == "schematic" and not saved["full"]
    spec = load_spec()
    corners = [c.name for c in spec.schematic_corners]
    assert corners == list(spec.corners)
    got = {(m[0], m[1]): m[2] for m in saved["measurements"]}
    for row in AMP_ROWS_ALL_CORNERS:
        for c in corners:
            assert (row, c) in got and got[(row, c)] == got[(row, c)], f"{row} not measured at {c}"
    for row in AMP_ROWS_TYP:
        assert (row, "typ") in got
    # no large-signal limit cycle after power-up: the output is quiet at the end of the supply-ramp
    # run and the supply current equals the operating point's (a limit cycle drew 30-58 uA)
    for c in corners:
        ramp = saved["raw"][c]["supply"]["results"]
        assert ramp["vout_pp_ramp"] < RAMP_PP_MAX, f"{c}: {ramp['vout_pp_ramp'] * 1e3:.3g} mVpp after the ramp"
        assert ramp["idd_ramp"] == pytest.approx(ramp["idd_op"], rel=0.1), f"{c}: supply current after the ramp"
    # the checker wrote exactly what the benches measured, and judged it against the spec table
    rows = {(e["row"], e["corner"]): e for e in doc["blocks"]["amp"]["spec"] if e["view"] == "schematic"}
    for (row, c), value in got.items():
        e = rows[(row, c)]
        assert (e["value"] is None) if value != value else e["value"] == pytest.approx(value), (row, c)
        assert e["pass"] == (value == value and spec.row(row).passes(value, c)), (row, c)
    # the failing cells are exactly the amp's schematic cells in the unmet list
    from whittle.signoff import unmet
    failing = {(e["row"], e["corner"]) for e in failing_rows(doc, "amp")}
    listed = {(k[2], k[4]) for k in unmet.cells(unmet.load()) if k[:2] == (name, "amp") and k[3] == "schematic"}
    assert failing == listed, f"failing, not listed: {sorted(failing - listed)}; listed, passing: {sorted(listed - failing)}"
    # the offset row is the 30-run Monte Carlo's
    assert len([k for k in saved["raw"]["typ"]["mc"]["results"] if k.startswith("vos_")]) == 30
    # outputs the report and the datasheet read
    out = BUILD / name / "amp_bench"
    assert (out / "pm_over_cl.csv").exists() and (out / "cf_grid.csv").exists()
    from whittle.views.plots import _read_wrdata
    for c in corners:   # the step waveform at 1 nF, decimated, ending on the bench's own final value
        R = saved["raw"][c]["tran_1n"]["results"]
        t, vout = _read_wrdata(out / c / "tran_1n" / "wave_1n.txt")
        assert 200 <= len(t) <= 1500, (c, len(t))
        assert t[0] < R["t_edge_rise"] < R["t_edge_fall"] < t[-1], c
        assert vout[-1] == pytest.approx(R["vend_fall_1n"], abs=2e-3), c
    assert doc["blocks"]["amp"]["bench_wall_s"]["amp_loopgain"] > 0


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
    # the top-of-range PM drops against the intact design at typ (the end-to-end build's loop gain)
    import csv
    built_amp_bench(name)
    with open(BUILD / name / "amp_bench" / "pm_over_cl.csv") as f:
        intact = {(r["corner"], float(r["CL_F"])): float(r["pm_deg"]) for r in csv.DictReader(f)}
    pm = {(x["corner"], x["CL_F"]): x["pm_deg"] for x in res["pm_table"]}
    assert pm[("typ", v.cl_max)] < intact[("typ", v.cl_max)] - 10


@pytest.mark.parametrize("kind,i", [("nmos", 15e-9), ("pmos", 5e-9), ("nmos", 400e-9)])
def test_current_sources_keep_the_minimum_width_and_the_reference_density(kind, i):
    """A mirror output narrower than W_SRC_MIN becomes a longer device at least W_SRC_MIN wide, its width
    from the device tables' density at that length and the reference's Vgs (not the l/L scaling,
    which the reverse short-channel effect breaks)."""
    from whittle.devices.characterize import density_at_vgs, vgs_at_density
    from whittle.sizing import amp as A
    dens = A.I_REF / A.W_REF
    d = A.src(kind, i, A.L_NMIR, dens)
    assert d["w"] * d["m"] >= A.W_SRC_MIN - 5e-9
    vgs = vgs_at_density(kind, A.L_NMIR, dens)
    got = density_at_vgs(kind, d["l"], vgs) * d["w"] * d["m"]
    assert got == pytest.approx(i, rel=0.02)
    if i / dens >= A.W_SRC_MIN:          # wide enough: the reference's own length
        assert d["l"] == pytest.approx(A.L_NMIR)
    else:
        assert d["l"] > A.L_NMIR


def test_series_entries_become_a_private_chain():
    """A sizing entry with ns > 1 (the Rf bypass diode) is ns equal devices in series whose inner
    nodes nothing else touches; the layout draws such runs as one serpentine."""
    v = variant("highcap_mux8")
    c = build_amp(v)
    chain = [d for d in c.devices if d.name.startswith("MRFD_")]
    ns = size_amp(v).devices["MRFD"]["ns"]
    assert len(chain) == ns >= 2
    assert chain[0].nodes[0] == "F" and chain[-1].nodes[2] == "A"
    assert all(d.nodes[1] == "F" for d in chain)
    inner = {d.nodes[2] for d in chain[:-1]}
    users = [d.name for d in c.devices for n in d.nodes if n in inner]
    assert len(users) == 2 * len(inner)
    from whittle.blocks.amp import layout_devices
    drawn = [d for d in layout_devices(c) if d.name.startswith("MRFD_")]
    assert len(drawn) == 1 and drawn[0].params["chain"] == ns


def test_search_margins_and_overlay():
    """The sizing search scores a candidate by its worst normalised margin; a row at its limit scores 0,
    a shortfall is negative, a figure that did not measure counts as a failure; the overlay adds the
    stated parasitic caps inside the subcircuit."""
    from whittle.sizing.search import OVERLAY_CPL, OVERLAY_GND, margins, score, with_overlay
    ok = {"pm": 60.0, "ugb": 0.2, "idd": 8.0, "ripple_mV": 10.0, "cmrr": 80.0, "a0": 90.0, "settle": 20.0}
    m = margins({"typ": dict(ok), "ss_lv_cold": dict(ok, pm=50.0)})
    assert all(v == pytest.approx(0.0) for v in m.values())
    m = margins({"typ": dict(ok, pm=55.0), "ff_hv_hot": dict(ok, cmrr=float("nan"))})
    assert m[("typ", "pm")] == pytest.approx(-0.5) and m[("ff_hv_hot", "cmrr")] == -10.0
    assert score(m) < -10.0
    net = build_amp(variant("lowcap_mux4")).sim_spice()
    over = with_overlay(net, 0.5)
    body = over[over.index(".subckt amp"):over.index(".ends")]
    added = [l for l in body.splitlines() if l.startswith("Cp")]
    assert len(added) == len(OVERLAY_GND) + len(OVERLAY_CPL)
    assert "Cpg0 A VSS 15.0f" in added
    assert with_overlay(net, 0) == net


@pytest.mark.parametrize("name", VARIANTS)
def test_stacked_sources_carry_the_single_devices_current(name):
    """The long PMOS sources drawn as stacks (sizing.STACK) keep the current the hand analysis gave the
    single device: each unit's length is trimmed by measurement, so the stack and the single device
    carry the same current within 1 % at typ (a plain L/ns split carried 2-9 % less)."""
    import whittle.sizing.amp as A
    from whittle.blocks.amp import layout_devices
    from whittle.devices.characterize import _stack_currents, vgs_at_density
    v = variant(name)
    d = size_amp(v)
    single = size_amp(v, STACK={k: 1 for k in A.STACK}).devices
    i_ref = A.CLASS[v.load_class].get("I_REF", A.I_REF)
    vgs = vgs_at_density("pmos", A.L_PMIR, i_ref / A.W_REF)
    c = build_amp(v, d)
    drawn = {x.name: x for x in layout_devices(c)}
    for nm, ns in A.STACK.items():
        assert ns > 1 and "ns" not in single[nm]
        units = [x for x in c.devices if x.name.startswith(f"{nm}_")]
        assert len(units) == ns and len({(x.params["w"], x.params["l"]) for x in units}) == 1
        assert units[0].params["l"] == d.devices[nm]["l"] and units[0].params["w"] == single[nm]["w"]
        i1, i2 = _stack_currents("pmos", single[nm]["w"], single[nm]["l"], ns, d.devices[nm]["l"], vgs)
        assert i2 == pytest.approx(i1, rel=0.01), (nm, i1, i2)
        assert drawn[f"{nm}_1_{nm}_{ns}"].params["chain"] == ns      # one serpentine in the layout


def test_startup_diodes_drawn_as_one_diode_chain():
    """The start-up diodes MST1..MSTn (each gate on its drain, in series pb -> nb) are one dogbone cell in
    the layout; a chain whose inner node another device touches is not merged."""
    from whittle.blocks.amp import _diode_chains, layout_devices
    c = build_amp(variant("lowcap_mux4"))
    mst = [x.name for x in c.devices if x.name.startswith("MST")]
    chains, members = _diode_chains(c)
    assert [[x.name for x in ch] for ch in chains] == [mst]
    drawn = [x for x in layout_devices(c) if x.params.get("dchain")]
    end = "ncg" if any(x.name == "MNC1" for x in c.devices) else "nb"   # BIAS_CASC: the chain feeds ncg
    assert len(drawn) == 1 and drawn[0].nodes[:3] == ("pb", "pb", end) and drawn[0].params["dchain"] == len(mst)
    # tap the first inner node from elsewhere: the chain must split there
    c.add("MTAP", "nmos", ("su1", "nb", "VSS", "VSS"), role="probe", w=1e-6, l=1e-6, ng=1, m=1)
    chains, _ = _diode_chains(c)
    assert all("su1" not in {x.nodes[2] for x in ch[:-1]} for ch in chains)


def test_loop_gain_with_right_half_plane_poles_has_no_valid_phase_margin(tmp_path):
    """phase_rise reads the bench's Bode curve: a loop gain A0 / ((1 + s/p1)(1 - s/p2)^2) (two RHP poles,
    whose phase RISES by up to 180 deg) is flagged; the same with LHP poles, and a booster zero lifting the
    phase by ~90 deg, are not."""
    import cmath
    from whittle.benches.amp import RHP_PHASE_RISE, phase_rise

    def bode(path, tf):
        lines, prev = ["frequency Tdb Tph"], None
        for i in range(200):
            f = 10 ** (1 + i * 7 / 199)
            t = tf(2j * math.pi * f)
            ph = math.degrees(cmath.phase(t))
            if prev is not None:            # continuous phase, as ngspice's cph
                ph += 360 * round((prev - ph) / 360)
            prev = ph
            lines.append(f"{f:.6e} {20 * math.log10(abs(t)):.6e} {ph:.6e}")
        path.write_text("\n".join(lines) + "\n")
        return path
    p1, p2, z = 2 * math.pi * 10, 2 * math.pi * 3e5, 2 * math.pi * 3e3
    rhp = bode(tmp_path / "rhp.txt", lambda s: 1e5 / ((1 + s / p1) * (1 - s / p2) ** 2))
    lhp = bode(tmp_path / "lhp.txt", lambda s: 1e5 / ((1 + s / p1) * (1 + s / p2) ** 2))
    zero = bode(tmp_path / "zero.txt", lambda s: 1e5 * (1 + s / z) / ((1 + s / p1) * (1 + s / (p1 * 3)) * (1 + s / p2)))
    assert phase_rise(rhp) > RHP_PHASE_RISE
    assert phase_rise(lhp) < 1
    assert 45 < phase_rise(zero) < RHP_PHASE_RISE
    assert phase_rise(tmp_path / "missing.txt") == 0.0
    # a valid loop gain with a feed-through (-100 dB, phase 180) far above its crossover: the phase climbs by
    # 180 deg where |T| has no gain left; not flagged (read over every point it would be).
    ft = bode(tmp_path / "ft.txt", lambda s: 1e5 / ((1 + s / p1) * (1 + s / p2) ** 3) - 1e-5)
    assert phase_rise(ft, min_db=-1e9) > RHP_PHASE_RISE and phase_rise(ft) < 1
    assert phase_rise(rhp) == pytest.approx(phase_rise(rhp, min_db=-1e9), abs=15)
