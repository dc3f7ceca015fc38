"""xschem views: the generated schematic, netlisted by xschem itself in LVS mode, is the Circuit's
LVS netlist device by device; planted differences in a schematic are caught; `make netlist`
(whittle.netlist.build.run) writes every view and fails on what is missing or different."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import xschem_standins as standins  # noqa: E402

from whittle.netlist import blocks, build  # noqa: E402
from whittle.netlist.circuit import Circuit  # noqa: E402
from whittle.netlist.channel import channel_circuit  # noqa: E402
from whittle.netlist.xschem import (XschemError, build_views, kit_svs, check_schematic, compare_lvs, number,  # noqa: E402
                                    parse_lvs, write_views)
from whittle.spec.variant import load_variant  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = sorted((ROOT / "variants").glob("*.yaml"))


def count_devices(circuit):
    return sum(len(c.devices) for c in circuit.subcircuits() + [circuit])


@pytest.mark.parametrize("case", sorted(standins.ALL))
def test_standin_schematic_netlists_like_circuit(case, tmp_path):
    c = standins.ALL[case]()
    check = build_views(c, tmp_path)
    assert check.differences == []
    xs = parse_lvs(check.xschem_netlist.read_text(), xschem_dialect=True)
    # every circuit of the hierarchy came out of xschem, with all its devices
    assert set(xs) == {cc.name.lower() for cc in c.subcircuits() + [c]}
    assert sum(len(s.devices) for s in xs.values()) == count_devices(c)
    assert xs[c.name.lower()].pins == [p.upper() for p in c.pins]
    svg = (tmp_path / f"{c.name}.svg").read_text()
    assert "<svg" in svg and c.pins[0] in svg


def test_rppd_gets_numeric_value(tmp_path):
    """The kit symbol's value= expression would come out unevaluated and break the kit LVS reader."""
    check = build_views(standins.passives(), tmp_path, svg=False)
    text = check.xschem_netlist.read_text()
    r_lines = [l for l in text.splitlines() if l.startswith("RR")]
    assert len(r_lines) == 2
    for line in r_lines:
        assert "expr" not in line.lower()
        number(line.split()[3])   # a plain number
    # R1: w=0.5u l=4.25u b=1 -> the kit formula, 4.88 kohm
    assert number(r_lines[0].split()[3]) == pytest.approx(4881, rel=1e-3)


def _plant(tmp_path, circuit, pattern, repl):
    write_views(circuit, tmp_path)
    sch = tmp_path / f"{circuit.name}.sch"
    text = sch.read_text()
    new, n = re.subn(pattern, repl, text, count=1)
    assert n == 1, pattern
    sch.write_text(new)
    return check_schematic(circuit, tmp_path).differences


def test_planted_width_change_is_caught(tmp_path):
    c = standins.passives()
    diffs = _plant(tmp_path, c, r"(name=M1 l=0\.5u) w=12u", r"\1 w=11u")
    assert diffs == ["passives_standin/M1: W = 1.2e-05 (circuit) vs 1.1e-05 (xschem)"]


def test_planted_net_change_is_caught(tmp_path):
    c = standins.inverter()
    diffs = _plant(tmp_path, c, r"(lab_pin.*)lab=IN\}", r"\1lab=INX}")   # first device label on IN
    assert diffs == ["inv_standin/MP1: terminal G on IN (circuit) vs INX (xschem)"]


def test_planted_cell_pin_rename_is_caught(tmp_path):
    """xschem takes the .subckt header from the symbol, so a renamed ipin shows only in PININFO."""
    c = standins.inverter()
    diffs = _plant(tmp_path, c, r"(ipin.*)lab=IN\}", r"\1lab=INX}")
    assert any("schematic pins" in d and "INX" in d for d in diffs), diffs


def test_planted_rppd_bulk_and_bends_are_caught(tmp_path):
    c = standins.passives()
    diffs = _plant(tmp_path, c, r"(name=R1 .*?)body=VSS(.*?)b=1", r"\1body=VDD\2b=2")
    assert any("R1" in d and "BULK" in d for d in diffs), diffs
    assert any("R1" in d and ": B =" in d for d in diffs), diffs


def test_planted_missing_device_in_subcircuit_is_caught(tmp_path):
    c = standins.channel_standin()
    write_views(c, tmp_path)
    amp_sch = tmp_path / "amp_standin.sch"
    amp_sch.write_text("\n".join(l for l in amp_sch.read_text().splitlines() if "name=M6 " not in l) + "\n")
    diffs = check_schematic(c, tmp_path).differences
    assert diffs == ["amp_standin/M6: missing from the schematic"]


def test_number_formats_normalise():
    a = ".subckt t A B\nC1 A B cap_cmim W=7u L=7u m=1\n.ends\n"
    b = ".subckt t a b\nCC1 a b cap_cmim w=7.0e-6 l=7000n m=1\n.ends\n"
    assert compare_lvs(a, b) == []
    assert compare_lvs(a, b.replace("m=1", "m=2")) == ["t/C1: M = 1.0 (circuit) vs 2.0 (xschem)"]


def test_channel_wiring_on_standins(tmp_path):
    c = channel_circuit(standins.mux2_standin(), standins.amp_standin(), standins.esd_standin(), 2, 1)
    assert c.pins == ["IN0", "IN1", "SEL0", "PAD", "VDD", "VSS"]
    amp = c.device("AMP")
    assert dict(zip(amp.sub.pins, amp.nodes)) == {"INP": "SRC", "INN": "CORE", "OUT": "CORE",
                                                   "VDD": "VDD", "VSS": "VSS"}
    assert dict(zip(c.device("ESD").sub.pins, c.device("ESD").nodes))["PAD"] == "PAD"
    assert dict(zip(c.device("MUX").sub.pins, c.device("MUX").nodes))["OUT"] == "SRC"
    assert build_views(c, tmp_path, svg=False).differences == []
    with pytest.raises(ValueError, match="pins"):   # a block interface change is not wired silently
        channel_circuit(standins.mux2_standin(), standins.inverter(), standins.esd_standin(), 2, 1)


def test_build_run_writes_views_and_reports_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "BLOCK_BUILDERS", {"inv_standin": "xschem_standins:inverter",
                                                   "amp": "whittle.netlist.no_such_block:build"})
    monkeypatch.setattr(build, "BLOCK_BUILDERS", blocks.BLOCK_BUILDERS)
    rc = build.run(None, tmp_path)
    out = capsys.readouterr().out
    assert rc != 0 and "amp: not built yet" in out and "inv_standin: inv_standin.spice" in out
    for ext in (".spice", "_sim.spice", ".sch", ".sym", ".svg"):
        assert (tmp_path / f"inv_standin{ext}").stat().st_size > 0
    monkeypatch.setattr(blocks, "BLOCK_BUILDERS", {"inv_standin": "xschem_standins:inverter"})
    monkeypatch.setattr(build, "BLOCK_BUILDERS", blocks.BLOCK_BUILDERS)
    assert build.run(None, tmp_path) == 0


def test_build_run_fails_on_wrong_circuit_name(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "BLOCK_BUILDERS", {"inverter": "xschem_standins:inverter"})
    monkeypatch.setattr(build, "BLOCK_BUILDERS", blocks.BLOCK_BUILDERS)
    assert build.run(None, tmp_path) == 1
    assert "named 'inv_standin'" in capsys.readouterr().out


REAL = [(v, b) for v in VARIANTS for b in blocks.BLOCK_BUILDERS]


@pytest.mark.parametrize("variant_path,block", REAL, ids=[f"{v.stem}-{b}" for v, b in REAL])
def test_real_block_schematic_netlists_like_circuit(variant_path, block, tmp_path):
    assert block in blocks.available_blocks(), f"{block}: generator missing"
    c = blocks.build_block(block, load_variant(variant_path))
    assert c.name == block
    check = build_views(c, tmp_path, svg=False)
    assert check.differences == []
    xs = parse_lvs(check.xschem_netlist.read_text(), xschem_dialect=True)
    assert sum(len(s.devices) for s in xs.values()) == count_devices(c)


def test_cell_named_like_an_xschem_library_symbol(tmp_path):
    """devices/switch.sym exists in xschem's own library: our generated switch.sym must win."""
    sw = standins.inverter()
    sw.name = "switch"
    top = Circuit("top_standin", ["A", "Y", "VDD", "VSS"])
    top.add("S1", "sub", ["A", "Y", "VDD", "VSS"], sub=sw)
    assert build_views(top, tmp_path, svg=False).differences == []


def test_clashing_cell_names_are_refused(tmp_path):
    a, b = standins.inverter(), standins.inverter()
    b.device("MN1").params["w"] = 2e-6
    top = Circuit("top_standin", ["A", "B", "Y", "VDD", "VSS"])
    top.add("I1", "sub", ["A", "Y", "VDD", "VSS"], sub=a)
    top.add("I2", "sub", ["B", "Y", "VDD", "VSS"], sub=b)
    with pytest.raises(XschemError, match="inv_standin"):
        write_views(top, tmp_path)


def test_channel_on_real_amp_and_mux(tmp_path):
    """The real blocks under the channel."""
    assert {"amp", "mux", "esd"} <= set(blocks.available_blocks())
    v = load_variant(ROOT / "variants" / "lowcap_mux4.yaml")
    esd = blocks.build_block("esd", v)
    c = channel_circuit(blocks.build_block("mux", v), blocks.build_block("amp", v), esd,
                        v.mux_inputs, v.sel_bits)
    assert c.pins == ["IN0", "IN1", "IN2", "IN3", "SEL0", "SEL1", "PAD", "VDD", "VSS"]
    check = build_views(c, tmp_path, svg=False)
    assert check.differences == []
    xs = parse_lvs(check.xschem_netlist.read_text(), xschem_dialect=True)
    assert sum(len(s.devices) for s in xs.values()) == count_devices(c)


def test_kit_deck_reads_both_dialects_alike(tmp_path):
    """The kit LVS deck (SVS mode) agrees: Circuit.lvs_spice() == xschem's netlist, on every device
    kind and two levels of hierarchy; and it does see a planted width change."""
    c = standins.channel_standin()
    top = Circuit("all_kinds_standin", ["IN0", "IN1", "SEL0", "PAD", "INP", "OUT", "VDD", "VSS"])
    top.add("CH", "sub", ["IN0", "IN1", "SEL0", "PAD", "VDD", "VSS"], sub=c)
    p = standins.passives()
    top.add("P", "sub", ["INP", "OUT", "VDD", "VSS"], sub=p)
    check = build_views(top, tmp_path, svg=False)
    assert check.differences == []
    ref = tmp_path / "ref.cdl"
    ref.write_text(top.lvs_spice())
    ok, log = kit_svs(ref, check.xschem_netlist, top.name, tmp_path / "svs")
    assert ok, log
    planted = tmp_path / "planted.cdl"
    planted.write_text(check.xschem_netlist.read_text().replace(
        "MM1 OUT INP VSS VSS sg13_lv_nmos w=12u", "MM1 OUT INP VSS VSS sg13_lv_nmos w=11u"))
    assert planted.read_text() != check.xschem_netlist.read_text()
    ok, log = kit_svs(ref, planted, top.name, tmp_path / "svs_planted")
    assert not ok, log
