"""Mux and ESD cell at circuit level: netlists from the sizing code, spec rows through the checker
at typ + the two extremes of the short corner set, and a planted fault (switch width quartered) that must fail Ron."""
import pytest

from whittle import BUILD
from whittle.netlist.circuit import MODEL
from whittle.netlist.esd import build_esd
from whittle.netlist.mux import build_mux, mux_pins
from whittle.signoff.check import failing_rows
from whittle.signoff.report import load
from whittle.spec import load_spec
from whittle.spec.variant import parse_variant


def variant(name, mux_inputs=4, esd_class="light"):
    return parse_variant({"name": name, "load": {"class": "0.1-1nF", "cl_min_nF": 0.1, "cl_max_nF": 1.0},
                          "mux_inputs": mux_inputs, "esd_class": esd_class,
                          "supply": {"min_V": 1.08, "max_V": 1.32}}, "tests/test_mux_esd.py")


def rows_of(res, row):
    return [(m[1], m[2]) for m in res["measurements"] if m[0] == row]


@pytest.mark.parametrize("n", [2, 4, 8])
def test_mux_netlist_structure(n):
    v = variant(f"tmuxesd_net{n}", n)
    c = build_mux(v)
    assert c.name == "mux" and c.pins == mux_pins(n, v.sel_bits)
    sw = [d for d in c.devices if d.role.startswith("switch")]
    assert len(sw) == 2 * n                          # one nmos + one pmos per input
    for d in sw:                                     # bodies as documented: nmos VSS, pmos VDD
        assert d.nodes[3] == ("VSS" if d.kind == "nmos" else "VDD")
    kinds = {d.kind for cc in [c] + c.subcircuits() for d in cc.devices}
    assert kinds <= set(MODEL) | {"sub"} and kinds & {"nmos", "pmos"}
    quarter = build_mux(v, switch_w_scale=0.25)
    assert quarter.device("MN0").params["w"] == pytest.approx(c.device("MN0").params["w"] / 4)


@pytest.mark.parametrize("n", [2, 4, 8])
def test_mux_rows_pass_short_corners(n):
    v = variant(f"tmuxesd_mux{n}", n)
    res = run_mux(v)
    spec = load_spec()
    ron = rows_of(res, "mux_ron")
    leak = rows_of(res, "mux_leak_85c")
    assert [c for c, _ in ron] == spec.post_layout_corners
    assert leak and all(spec.corner(c).temp == 85 for c, _ in leak)
    for c, val in ron:
        assert 0.1 < val and spec.row("mux_ron").passes(val, c), (c, val)
    for c, val in leak:
        assert 0 < val and spec.row("mux_leak_85c").passes(val, c), (c, val)
    assert res["rc"] == 0
    assert res["results"]["typ"]["select_err_max"] < 0.02        # the decoder picks the right input
    assert res["results"]["typ"]["delay"] < 50e-9
    doc = load(v.name)
    assert not failing_rows(doc, "mux") and doc["blocks"]["mux"]["bench_wall_s"]


def run_mux(v, **kw):
    from whittle.benches.mux import run_mux_benches
    return run_mux_benches(v, BUILD / v.name, quiet=True, **kw)


def test_mux_quarter_width_fails_ron():
    v = variant("tmuxesd_fault4", 4)
    res = run_mux(v, switch_w_scale=0.25, benches=("ron", "leak"))
    assert res["rc"] == 1
    bad = failing_rows(load(v.name), "mux")
    assert any(e["row"] == "mux_ron" and e["corner"] == "ss_lv_cold" and e["margin"] < 0 for e in bad)
    assert not any(e["row"] == "mux_leak_85c" for e in bad)     # narrower switches leak less


@pytest.mark.parametrize("esd_class", ["light", "standard"])
def test_esd_rows_pass_short_corners(esd_class):
    from whittle.benches.esd import run_esd_benches
    v = variant(f"tmuxesd_esd_{esd_class}", 4, esd_class)
    c = build_esd(v)
    assert c.name == "esd" and c.pins == ["PAD", "CORE", "VDD", "VSS"]
    assert {d.kind for d in c.devices} == {"dantenna", "dpantenna", "nmos", "pmos", "rppd"}
    res = run_esd_benches(v, BUILD / v.name, quiet=True, peers=False)
    spec = load_spec()
    cap = rows_of(res, "esd_cap")
    clamp = rows_of(res, "esd_clamp_10mA")
    assert [c for c, _ in cap] == spec.post_layout_corners == [c for c, _ in clamp]
    for c, val in cap:
        assert 0.01 < val <= v.esd["max_cap_pF"], (c, val)     # the class budget, tighter than the row for 'light'
        assert spec.row("esd_cap").passes(val, c)
    for c, val in clamp:
        assert 0 < val and spec.row("esd_clamp_10mA").passes(val, c), (c, val)
    for cn, r in res["results"].items():                      # the class current too, and at 85 C
        for k in ("clamp_pos_cls", "clamp_neg_cls", "clamp_pos_10mA_85", "clamp_neg_10mA_85",
                  "clamp_pos_cls_85", "clamp_neg_cls_85"):
            assert 0 < r[k] <= 1.0, (cn, k, r[k])
        assert r["leak_85"] > 0
    from whittle.views.plots import _read_wrdata
    for cn in spec.post_layout_corners:   # the clamp sweep: 0.1 mA .. 2x class current, both polarities
        for pol, spot in (("pos", "clamp_pos_10mA"), ("neg", "clamp_neg_10mA")):
            i, core, _ = _read_wrdata(BUILD / v.name / "esd_bench" / "schematic" / cn / "clamp" / f"sweep_{pol}.txt", 3)
            a = [abs(x) for x in i]
            assert a[0] == pytest.approx(1e-4) and a[-1] == pytest.approx(2e-3 * v.esd["current_mA"]), (cn, pol)
            assert all(y > x for x, y in zip(core, core[1:])), (cn, pol, "excursion not rising with current")
            at10 = core[min(range(len(a)), key=lambda k: abs(a[k] - 10e-3))]
            assert at10 == pytest.approx(res["results"][cn][spot], abs=5e-3), (cn, pol)
    assert res["rc"] == 0
