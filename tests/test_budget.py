"""The amplifier's parasitic budget (whittle.sizing.budget) and its annotated view
(whittle.netlist.annotated): every routed net has a ground allowance and every pair a coupling allowance;
the forbidden pairs stay at 0.05 fF; the annotated netlist carries the whole budget at its maximum and the
drawn junction geometry of every MOS device, measured from the layout's own primitives."""
import os
import re
from pathlib import Path

import pytest

from whittle import ROOT
from whittle.netlist.amp import build_amp
from whittle.netlist.annotated import annotated_spice, drawn_junctions
from whittle.sizing import budget as B
from whittle.spec import load_variant

VARIANTS = ["lowcap_mux4", "highcap_mux8"]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"


def amp(name):
    v = load_variant(ROOT / "variants" / f"{name}.yaml")
    return v, build_amp(v)


@pytest.mark.parametrize("name", VARIANTS)
def test_budget_covers_every_routed_net_and_pair(name):
    v, c = amp(name)
    b = B.budget_for(c, v.load_class)
    nets = B.routed_nets(c)
    assert set(b.ground) == set(nets)
    assert all(b.ground[n] > 0 for n in nets)
    assert len(b.pairs) == len(nets) * (len(nets) - 1) // 2
    # the forbidden pairs: every output-stage net against every input-pair, booster and node-A net
    for o in ("BH", "BL", "MID", "OUT"):
        for i in B.CLUSTER + B.INPUT:
            if i in nets:
                assert b.pairs[tuple(sorted((o, i)))] <= 0.05, (o, i)
    # inside the high-impedance cluster: the measured near-ideal layout's 0.3 fF
    for i, x in enumerate(B.CLUSTER):
        for y in B.CLUSTER[i + 1:]:
            assert b.pairs[tuple(sorted((x, y)))] == pytest.approx(0.3)
    # every named net is a net of the circuit (a renamed net must not fall out of the budget silently)
    for g in (B.CLUSTER, B.INPUT, B.OUTPUT, B.BIAS):
        for n in g:
            assert n in nets, f"{n} is budgeted but not a net of {name}'s amp"
    assert set(B.SHIELDED) <= set(B.CLUSTER)


@pytest.mark.parametrize("name", VARIANTS)
def test_annotated_netlist_holds_the_whole_budget(name):
    v, c = amp(name)
    b = B.budget_for(c, v.load_class)
    text = annotated_spice(c, v.load_class, b)
    caps = re.findall(r"^Cb([gc])\d+ (\S+) (\S+) ([0-9.eE+-]+)f$", text, re.M)
    gnd = {a: float(f) for k, a, _, f in caps if k == "g"}
    cpl = {tuple(sorted((a, z))): float(f) for k, a, z, f in caps if k == "c"}
    assert gnd == pytest.approx(b.ground)
    assert cpl == pytest.approx(b.pairs)
    assert sum(gnd.values()) + sum(cpl.values()) == pytest.approx(b.total_fF())
    # the same devices, pins and subcircuit as the schematic; every MOS carries its drawn junctions
    sch = c.sim_spice()
    dev = lambda t: re.findall(r"^X\S+ .*$", t, re.M)
    assert len(dev(text)) == len(dev(sch))
    assert re.search(r"^\.subckt amp INP INN OUT VDD VSS$", text, re.M)
    for ln in dev(text):
        if " sg13_lv_" in ln:
            assert re.search(r" as=\S+p ad=\S+p ps=\S+u pd=\S+u$", ln), ln


def _kit_default(w, ng, z1, z2):
    """The kit model's own junction geometry for a device drawn as plain fingers (as = 0 in the schematic)."""
    wf = w / ng
    if ng % 2:
        a = wf * (z1 + (ng - 1) / 2 * z2)
        return a, a
    return wf * (2 * z1 + max(0, (ng - 2) / 2) * z2), wf * z2 / 2 * ng


@pytest.mark.parametrize("name", VARIANTS)
def test_drawn_junctions_of_plain_fingers_are_the_kit_models(name):
    """Plain fingers are drawn with the kit's own end and inner S/D lengths (z1, z2 read from the kit's model
    file): the measured diffusion areas equal the model's default, within 0.1 %."""
    text = KIT_LIB.read_text()
    head = re.search(r"^\.subckt sg13_lv_nmos.*\n\+.*$", text, re.M).group(0)
    z1 = float(re.search(r"z1=([0-9.e+-]+)", head).group(1))
    z2 = float(re.search(r"z2=([0-9.e+-]+)", head).group(1))
    v, c = amp(name)
    j = drawn_junctions(c)
    n_plain = 0
    for d in c.devices:
        if d.kind not in ("nmos", "pmos") or d.params["w"] / d.params.get("ng", 1) < 0.3e-6 \
                or re.search(r"_\d+$", d.name):
            continue
        a_s, a_d = _kit_default(d.params["w"], d.params.get("ng", 1), z1, z2)
        assert j[d.name]["as"] == pytest.approx(a_s, rel=1e-3), d.name
        assert j[d.name]["ad"] == pytest.approx(a_d, rel=1e-3), d.name
        n_plain += 1
    assert n_plain > 30


def test_drawn_junctions_of_a_serpentine_by_hand():
    """The Rx chain (0.15 um strips in one serpentine): an inner node is two strip ends past the gate
    (Act.c + w each) and one bend (w x (pitch + w)), less the two w x w overlaps, split half to each of its
    two devices; hand numbers from the kit rules Act.c 0.23, Act.b 0.21."""
    v, c = amp("lowcap_mux4")
    j = drawn_junctions(c)
    w, ext, pitch = 0.15, 0.23 + 0.15, 0.15 + 0.21
    inner = 2 * ext * w + w * (pitch + w) - 2 * w * w          # um2
    assert j["MRX2"]["as"] * 1e12 == pytest.approx(inner / 2, rel=1e-3)
    assert j["MRX2"]["ad"] * 1e12 == pytest.approx(inner / 2, rel=1e-3)
    # the chain's ends carry the contact pad: larger than an inner half
    assert j["MRX1"]["ad"] > j["MRX2"]["ad"] and j["MRX8"]["as"] > j["MRX2"]["as"]


@pytest.mark.parametrize("name", VARIANTS)
def test_sizing_prints_and_records_the_budget(name, tmp_path, capsys):
    from whittle.sizing.report import run
    import json
    v, _ = amp(name)
    assert run(v, tmp_path) == 0
    out = capsys.readouterr().out
    assert "parasitic budget" in out and "forbidden" in out
    doc = json.loads((tmp_path / "sizing.json").read_text())["amp"]["parasitic_budget"]
    assert doc["ground_fF"]["A"]["max"] > 0 and "BH-G1" in doc["forbidden_pairs"]
