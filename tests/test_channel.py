"""The channel (mux + amp + ESD cell as subcells mux/amp/esd, routed) of lowcap_mux4: the kit's
DRC (density aside) finds nothing, deep LVS matches the whole channel against
circuit.lvs_spice() (no black box) in both floor plans, a channel with its SRC route left out
fails LVS, and the channel bench (selected mux input -> PAD) runs and settles within 20 us at typ
at 1 nF. DRC, LVS and the bench go out in parallel, once per session (file lock under xdist)."""
import fcntl
import json
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from whittle.benches.channel import open_loop_copy, run_channel_benches
from whittle.blocks import channel as channel_layout
from whittle.netlist.channel import build_channel
from whittle.signoff.drc import run_drc
from whittle.signoff.lvs import run_lvs
from whittle.spec.variant import load_variant

VARIANT = "variants/lowcap_mux4.yaml"
SETTLE_LIMIT_US = 20.0


def _signoff(d):
    var = load_variant(VARIANT)
    circuit = build_channel(var)
    spice = d / "channel.spice"
    spice.write_text(circuit.lvs_spice())
    gds = channel_layout.draw(var, circuit, d / "channel.gds")
    bad = channel_layout.draw(var, circuit, d / "open_src" / "channel.gds", open_net="SRC")
    # the floor plan 'auto' does not pick for this variant is checked too
    auto = channel_layout.floor_plan({b: _cell_bbox(gds, b) for b in ("mux", "amp", "esd")})["name"]
    other = "column" if auto == "shelf" else "shelf"
    alt = channel_layout.draw(var, circuit, d / other / "channel.gds", floor=other)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("channel")
    with ThreadPoolExecutor(6) as ex:
        f_drc = ex.submit(run_drc, gds, "channel", d / "drc")
        f_drc_alt = ex.submit(run_drc, alt, "channel", d / "drc_alt")
        f_lvs_alt = ex.submit(run_lvs, alt, spice, "channel", d / "lvs_alt")
        f_lvs = ex.submit(run_lvs, gds, spice, "channel", d / "lvs")
        f_bad = ex.submit(run_lvs, bad, spice, "channel", d / "lvs_bad")
        f_bench = ex.submit(run_channel_benches, var, d / "bench", False, "schematic", None, True)
        drc, lvs, lvs_bad, bench = f_drc.result(), f_lvs.result(), f_bad.result(), f_bench.result()
        drc_alt, lvs_alt = f_drc_alt.result(), f_lvs_alt.result()
    return {"drc_total": drc.total, "drc_per_rule": drc.per_rule, "lvs": lvs.match, "lvs_report": lvs.report[:3000],
            "lvs_bad": lvs_bad.match, "alt": other, "drc_alt": drc_alt.per_rule, "drc_alt_total": drc_alt.total,
            "lvs_alt": lvs_alt.match, "cells": sorted(c.name for c in ly.each_cell()),
            "children": sorted(ly.cell(i.cell_index).name for i in top.each_inst()),
            "pins": sorted({s.text.string for li in ly.layer_indexes() if ly.get_info(li).datatype == 25
                            for s in top.shapes(li).each() if s.is_text()}),
            "figures": bench["figures"], "rc": bench["rc"], "waves": _waves(d / "bench" / "channel_bench", bench)}


def _waves(work, bench):
    """Per corner and CL: points of the kept PAD waveform, its value at the falling edge and at the
    end, beside the bench's own final values (vend_rise / vend_fall)."""
    from whittle.views.plots import _read_wrdata
    out = {}
    for corner, raw in bench["results"].items():
        for k in bench["figures"][corner]:
            f = work / corner / "step" / f"wave_{k}.txt"
            t, v = _read_wrdata(f) if f.exists() else ([], [])
            at_fall = [x for tt, x in zip(t, v) if tt <= raw["t_edge_fall"]]
            out[f"{corner}/{k}"] = {"n": len(t), "v_at_fall": at_fall[-1] if at_fall else None,
                                    "v_last": v[-1] if v else None, "t_last": t[-1] if t else None,
                                    "vend_rise": raw[f"vend_rise_{k}"], "vend_fall": raw[f"vend_fall_{k}"]}
    return out


def _cell_bbox(gds, name):
    ly = db.Layout()
    ly.read(str(gds))
    return ly.cell(name).bbox()


@pytest.fixture(scope="session")
def result(tmp_path_factory):
    root = tmp_path_factory.getbasetemp().parent
    d = root / "channel_signoff"
    done = d / "result.json"
    with open(root / "channel_signoff.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            d.mkdir(parents=True, exist_ok=True)
            done.write_text(json.dumps(_signoff(d)))
    return json.loads(done.read_text())


def test_channel_keeps_block_cells(result):
    assert result["children"] == ["amp", "esd", "mux"]
    assert set(result["pins"]) == {"IN0", "IN1", "IN2", "IN3", "SEL0", "SEL1", "PAD", "VDD", "VSS"}


def test_channel_drc_clean(result):
    assert result["drc_total"] == 0, result["drc_per_rule"]


def test_channel_lvs_match(result):
    assert result["lvs"], result["lvs_report"]


def test_other_floor_plan_drc_clean_and_lvs_match(result):
    assert result["drc_alt_total"] == 0, (result["alt"], result["drc_alt"])
    assert result["lvs_alt"], result["alt"]


def test_channel_lvs_sees_open_src(result):
    assert result["lvs_bad"] is False


def test_open_loop_copy_breaks_only_inn():
    text = build_channel(load_variant(VARIANT)).sim_spice()
    out = open_loop_copy(text)
    assert out.startswith(text)
    sub = out[len(text):]
    assert ".subckt channel_openloop IN0 IN1 IN2 IN3 SEL0 SEL1 PAD VDD VSS CORE INN_OPEN" in sub
    assert "XAMP SRC INN_OPEN CORE VDD VSS amp" in sub


def test_channel_bench_rises_within_limit_at_typ_1nF(result):
    f = result["figures"]["typ"]["1n"]
    assert f["settle_rise_us"] is not None and f["settle_rise_us"] < SETTLE_LIMIT_US, f
    assert f["pm_deg"] is not None and 30 < f["pm_deg"] < 120, f


def test_channel_bench_falls_within_limit_at_typ_1nF(result):
    f = result["figures"]["typ"]["1n"]
    assert f["settle_fall_us"] is not None and f["settle_fall_us"] < SETTLE_LIMIT_US, f


def test_channel_bench_keeps_the_pad_waveform(result):
    """Every corner and CL leaves a decimated PAD waveform that agrees with the bench's own final
    values (the datasheet's step-response figure draws it)."""
    assert result["waves"], "no waveform entries"
    for key, w in result["waves"].items():
        assert 200 <= w["n"] <= 1500, (key, w["n"])
        assert w["v_at_fall"] == pytest.approx(w["vend_rise"], abs=2e-3), key
        assert w["v_last"] == pytest.approx(w["vend_fall"], abs=2e-3), key
