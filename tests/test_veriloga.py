"""Verilog-A models: the amplifier model compiled with OpenVAF behaves as its parameters say (A0, UGB,
offset, slew limits, supply current), the channel model selects the input its SEL pins spell, the
loop fit recovers a known loop, the model-vs-netlist comparison catches a planted difference, and the
extraction fails clearly without bench results. Parameters: tests/cases/va_params_hand.json."""
import json
from pathlib import Path

import numpy as np
import pytest

from whittle.sim.ngspice import fill, run_many
from whittle.spec import load_variant
from whittle.views import va_compare as vc
from whittle.views import veriloga as va

ROOT = Path(__file__).resolve().parent.parent
HAND = {k: v for k, v in json.loads((ROOT / "tests/cases/va_params_hand.json").read_text()).items()
        if not k.startswith("_")}
CH = {"ron": 5e3, "cesd": 0.5e-12, **va.CHANNEL_DEFAULTS}
CLS = (0.1e-9, 0.3e-9, 1e-9)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    d = tmp_path_factory.mktemp("va")
    v = load_variant(ROOT / "variants/lowcap_mux4.yaml")
    made = va.write_models(v, d, HAND, CH, "tests/cases/va_params_hand.json")
    return v, d, made


@pytest.fixture(scope="module")
def model_runs(models, tmp_path_factory):
    v, d, _ = models
    mod = va.module_name("amp", v.name)
    osdi = d / "amp.osdi"
    fast_internal = {"vdlr": 1.0, "vdlf": 1.0}   # input stage never saturates: output current limits
    return vc.measure({
        "plain": vc.model_dut(osdi, mod),
        "offset": vc.model_dut(osdi, mod, vos=3e-3),
        "slew": vc.model_dut(osdi, mod, overrides={**fast_internal, "isrc": 10e-6, "isnk": 7.5e-6}),
        "rob_fault": vc.model_dut(osdi, mod, overrides={"rob": 1.5 * HAND["rob"]}),
    }, tmp_path_factory.mktemp("runs"), cls=CLS, steps=[(1e-9, 0.4, 0.8, 100e-6, 50e-9)])


def test_models_compile(models):
    _, d, made = models
    assert set(made) == {"amp", "channel"}
    for name in made:
        assert (d / f"{name}.osdi").stat().st_size > 1000
    text = (d / "amp.va").read_text()
    assert '(* type="instance" *) parameter real vos' in text


def test_open_loop_gain_and_ugb_follow_parameters(model_runs):
    loop = model_runs["plain"]["loop"]
    for q, cl in zip(loop, CLS):
        assert abs(10 ** (q["a0_db"] / 20) / HAND["a0"] - 1) < 0.02
        fu, pm = va.ugb_pm(HAND, cl)
        assert abs(q["ugb_hz"] / fu - 1) < 0.02, (cl, q["ugb_hz"], fu)
        assert abs(q["pm_deg"] - pm) < 1.0
    # the load pole moves with CL through rob: UGB falls with the load
    assert loop[0]["ugb_hz"] > 3 * loop[2]["ugb_hz"]
    assert abs(model_runs["plain"]["idd"] / HAND["idd"] - 1) < 0.02


def test_offset_instance_parameter_shifts_output(model_runs):
    shift = model_runs["offset"]["vout_dc"] - model_runs["plain"]["vout_dc"]
    assert abs(shift / 3e-3 - 1) < 0.02, shift


def test_slew_limit_visible_in_step(model_runs):
    slow, normal = model_runs["slew"]["steps"][0], model_runs["plain"]["steps"][0]
    assert abs(slow["slew_rise"] / (10e-6 / 1e-9) - 1) < 0.10, slow
    assert abs(slow["slew_fall"] / (7.5e-6 / 1e-9) - 1) < 0.10, slow
    # halving the output current makes the step visibly slower than with the hand values
    assert slow["settle_rise"] > 1.3 * normal["settle_rise"]
    for s in (slow, normal):
        assert abs(s["vfinal_rise"] - 0.8) < 2e-3 and abs(s["vfinal_fall"] - 0.4) < 2e-3


def test_channel_follows_selected_input(models, tmp_path):
    v, d, _ = models
    n, k = v.mux_inputs, v.sel_bits
    ins = "\n".join(f"Vin{i} in{i} 0 {0.45 + 0.1 * i:.2f}" for i in range(n))
    pins = " ".join([f"in{i}" for i in range(n)] + [f"sel{b}" for b in range(k)])
    decks = []
    for code in range(n):
        sels = "\n".join(f"Vsel{b} sel{b} 0 {1.2 if (code >> b) & 1 else 0.0}" for b in range(k))
        deck = fill("va_channel_select.sp", dut_include=f".model ch {va.module_name('channel', v.name)}",
                    pre_osdi=f"pre_osdi {d / 'channel.osdi'}", vdd=1.2, in_sources=ins, sel_sources=sels,
                    code=code, instance=f"Nch {pins} pad vdd vss ch")
        decks.append((deck, tmp_path / f"code{code}", "ch"))
    for code, r in enumerate(run_many(decks)):
        assert abs(r["vpad"] - (0.45 + 0.1 * code)) < 1e-3, (code, r.results)


def _check_fit(fitted, cls=(0.1e-9, 0.3e-9, 1e-9, 3e-9)):
    for cl in cls:
        u_fit, pm_fit = va.ugb_pm(fitted, cl)
        u, pm = va.ugb_pm(HAND, cl)
        assert abs(u_fit / u - 1) < 0.02 and abs(pm_fit - pm) < 1.0, (cl, u_fit, u, pm_fit, pm)


def test_fit_recovers_a_known_loop():
    """Loop gain of the hand parameters at two loads -> fit -> the same UGB/PM at four loads."""
    f = np.logspace(-2, 9, 441)
    t_a, t_b = va.loop_gain(HAND, 0.1e-9, f), va.loop_gain(HAND, 1e-9, f)
    p, report = va.fit_small_signal(f, t_a, t_b, 0.1e-9, 1e-9, fmax=10 * va.ugb_pm(HAND, 0.1e-9)[0])
    assert report["gain_fit_max_rel_err"] < 0.02
    assert abs(p["rob"] / HAND["rob"] - 1) < 0.02
    _check_fit(p)


def test_twoport_bench_and_fit_on_the_model(models, tmp_path):
    """The two-port bench in ngspice on the compiled model, then the fit, gives back the model's loop."""
    v, d, _ = models
    f, t_a, t_b = vc.twoport_measure(vc.model_dut(d / "amp.osdi", va.module_name("amp", v.name)),
                                     tmp_path, 0.1e-9, 1e-9)
    p, report = va.fit_small_signal(f, t_a, t_b, 0.1e-9, 1e-9, fmax=10 * va.ugb_pm(HAND, 0.1e-9)[0])
    _check_fit(p)


def test_compare_catches_a_model_difference(model_runs):
    rows, ok = vc.compare(model_runs["plain"], model_runs["plain"])
    assert ok and len(rows) == 2 * len(CLS) + 2
    # planted fault: rob 1.5x moves the load pole, so UGB drops ~1/3 at the heavy loads
    rows, ok = vc.compare(model_runs["rob_fault"], model_runs["plain"])
    assert not ok
    assert any(r["figure"] == "ugb_hz" and not r["ok"] for r in rows)
    # a settling difference is caught where the reference settles within settling_1pct (20 us) ...
    slow, plain = dict(model_runs["slew"]), dict(model_runs["plain"])
    fast_ref = {**plain, "steps": [{**plain["steps"][0], "settle_rise": 10e-6, "settle_fall": 10e-6}]}
    rows, ok = vc.compare({**slow, "loop": plain["loop"]}, fast_ref)
    assert not ok and any(r["figure"] == "settle_rise" and r["held"] and not r["ok"] for r in rows)
    # ... and listed but not held where the reference itself misses it
    slow_ref = {**plain, "steps": [{**plain["steps"][0], "settle_rise": 60e-6, "settle_fall": 60e-6}]}
    rows, ok = vc.compare({**slow, "loop": plain["loop"]}, slow_ref)
    assert ok and all(not r["held"] for r in rows if r["figure"].startswith("settle"))


def test_missing_bench_results_fail_clearly(tmp_path, capsys):
    with pytest.raises(va.VaError, match="amp_bench"):
        va.amp_measurements(tmp_path)
    (tmp_path / "amp_bench").mkdir()
    (tmp_path / "amp_bench" / "loop.json").write_text(json.dumps({"loop_gain": []}))
    with pytest.raises(va.VaError, match="steps, idd_a"):
        va.amp_measurements(tmp_path)
    with pytest.raises(va.VaError, match="signoff.json"):
        va.channel_measurements(tmp_path)
    v = load_variant(ROOT / "variants/lowcap_mux4.yaml")
    assert va.run(v, tmp_path) != 0
    assert "whittle va:" in capsys.readouterr().err


def _amp_bench_or_build(v, tmp_path, monkeypatch):
    """The amplifier bench results of this variant, if they are newer than the amplifier's netlist and
    sizing code; else built here in short form (whittle.benches.amp, or this harness's own benches on
    the netlist if that suite does not exist). A run here must not touch build/<v>/signoff.json, so
    the suite's signoff writers are stubbed out for it."""
    from whittle import BUILD, ROOT as PKG_ROOT
    results = BUILD / v.name / "amp_bench" / "results.json"
    sources = [PKG_ROOT / "whittle/netlist/amp.py", PKG_ROOT / "whittle/sizing/amp.py"]
    newest_source = max(p.stat().st_mtime for p in sources if p.exists())
    if results.exists() and results.stat().st_mtime > newest_source:
        try:
            return va.amp_measurements(BUILD / v.name, v), None
        except va.VaError:
            pass
    try:
        import whittle.benches.amp as suite
    except ModuleNotFoundError:
        return vc.own_bench_measurements(v, tmp_path)
    monkeypatch.setattr(suite, "check", lambda *a, **k: 0)
    monkeypatch.setattr(suite, "set_block", lambda *a, **k: None)
    suite.run_amp_benches(v, tmp_path, full=False, benches=("loopgain", "tran", "supply", "range"), quiet=True)
    return va.amp_measurements(tmp_path, v), None


def test_model_matches_transistor_netlist(tmp_path, monkeypatch):
    """The fitted model of lowcap_mux4 against the transistor-level amplifier on the same benches:
    UGB within 10 %, PM within 5 deg, 1 % settling within 15 % (va_compare tolerances)."""
    v = load_variant(ROOT / "variants/lowcap_mux4.yaml")
    meas, _ = _amp_bench_or_build(v, tmp_path, monkeypatch)
    p, report = va.fit_amp(v, tmp_path, meas, tmp_path / "fit")
    va.write_models(v, tmp_path / "model", p, None, "test")
    rows, ok = vc.compare_variant(v, tmp_path / "model", tmp_path / "cmp", meas={**meas, "steps": report["steps_used"]})
    print(vc.format_rows(rows))
    assert {r["figure"] for r in rows} == {"ugb_hz", "pm_deg", "settle_rise", "settle_fall"}
    assert ok, "\n" + vc.format_rows(rows)
