"""Validation of our R/C extraction (whittle.extract) on structures drawn by tests/cases/extraction_structures.py.

Hand values are computed here from the kit coefficients (whittle.extract.coefficients reads the kit's files)
and the drawn geometry; the engine must agree within 2 %. Planted faults: a tenfold narrower or longer wire
must change R tenfold (5 %), an added plate must raise C. The inverter+cmim cell exercises device-terminal
splitting through the kit LVS and an ngspice run of the extracted netlist."""
import os

for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import extraction_structures as S  # noqa: E402

from whittle.extract import coefficients as K  # noqa: E402
from whittle.extract import engine as E  # noqa: E402
from whittle.extract import netlist as N  # noqa: E402

CO = K.load()
AF = 1e-18
EPS_OX = 8.854e-3 * 4.1   # fF/um (ITF oxide ER 4.1)


def rel(a, b):
    return abs(a - b) / abs(b)


def c_plain(layer, length, width):
    """Area + fringe of an isolated rectangle (F)."""
    return (length * width * CO.area_cap[layer].value + 2 * (length + width) * CO.fringe_cap[layer].value) * AF


def test_coefficients_come_from_the_kit_files():
    assert CO.rs("Metal1") == pytest.approx(0.110) and "sg13g2_typ.itf" in CO.sheet_res["Metal1"].source
    assert CO.rv("Via1") == pytest.approx(9.0) and CO.rv("ContActiv") == pytest.approx(17.0)
    assert CO.area_cap["Metal1"].value == pytest.approx(35.015) and "extract.tech" in CO.area_cap["Metal1"].source
    assert CO.sidewall["Metal2"][0].value == pytest.approx(40.981)
    assert CO.overlap_cap[("Metal2", "Metal1")].value == pytest.approx(67.225)
    assert CO.sidehalo.value == pytest.approx(8.0)
    # tech LEF cross-check: area caps agree within 3 %
    for layer in ("Metal1", "Metal2", "Metal3", "TopMetal2"):
        assert rel(CO.lef[("area", layer)].value, CO.area_cap[layer].value) < 0.03


def test_long_wire(tmp_path):
    gds, top, f = S.long_wire(tmp_path)
    x = E.extract(gds, top)
    rc = x.nets["A"]
    r_hand = CO.rs("Metal1") * (f["length"] - f["pin"]) / f["width"]      # pin centre to pin centre
    assert rel(x.r("A", "A", "B"), r_hand) < 0.02
    assert rel(rc.c_ground, c_plain("Metal1", f["length"], f["width"])) < 0.02
    # a uniform line puts half its C on each end
    assert rel(rc.cap_ground["A"], rc.cap_ground["B"]) < 0.01


def test_serpentine(tmp_path):
    gds, top, f = S.serpentine(tmp_path)
    x = E.extract(gds, top)
    w, pitch, leg, n = f["width"], f["width"] + f["space"], f["leg"], f["legs"]
    # centre line: first and last legs from the pin centre to the link centre, inner legs link to link
    first_last = 2 * (leg - w / 2 - f["pin"] / 2)
    inner = (n - 2) * (leg - w)
    links = (n - 1) * pitch
    r_hand = CO.rs("Metal2") * (first_last + inner + links) / w
    assert rel(x.r("A", "A", "B"), r_hand) < 0.02


def test_plate(tmp_path):
    gds, top, f = S.plate(tmp_path)
    x = E.extract(gds, top)
    a = f["size"]
    assert rel(x.r("P", "P", "Q"), CO.rs("Metal2") * (a - f["pin"]) / a) < 0.02
    assert rel(x.nets["P"].c_ground, c_plain("Metal2", a, a)) < 0.02


def test_parallel_lines(tmp_path):
    gds, top, f = S.parallel_lines(tmp_path)
    x = E.extract(gds, top)
    L, w, s = f["length"], f["width"], f["space"]
    k, off = CO.sidewall["Metal1"][0].value, CO.sidewall["Metal1"][1].value
    cc_hand = k * L / (s + off) * AF
    assert rel(x.coupling_between("A1", "A2"), cc_hand) < 0.02
    h = EPS_OX / (CO.area_cap["Metal1"].value * 1e-3)
    shield = 2 / math.pi * math.atan(s / h)
    fr = CO.fringe_cap["Metal1"].value
    cg_hand = (L * w * CO.area_cap["Metal1"].value + (L + 2 * w) * fr + L * fr * shield) * AF
    for net in ("A1", "A2"):
        assert rel(x.nets[net].c_ground, cg_hand) < 0.02
        assert rel(x.r(net, net, net.replace("A", "B")), CO.rs("Metal1") * (L - f["pin"]) / w) < 0.02
    # beyond the cut-off there is no coupling
    gds2, top2, _ = S.parallel_lines(tmp_path, name="pair_far", space=CO.sidehalo.value + 1)
    assert E.extract(gds2, top2).coupling_between("A1", "A2") == 0


def test_via_chain(tmp_path):
    gds, top, f = S.via_chain(tmp_path)
    x = E.extract(gds, top)
    n, w, step = f["links"], f["w"], f["link_len"] - f["overlap"]
    sq = {"Metal1": 0.0, "Metal2": 0.0}
    for i in range(n):
        layer = "Metal1" if i % 2 == 0 else "Metal2"
        end = f["link_len"] - f["overlap"] / 2 - f["pin"] / 2   # pin centre to via centre
        sq[layer] += (end if i in (0, n - 1) else step) / w
    r_hand = sq["Metal1"] * CO.rs("Metal1") + sq["Metal2"] * CO.rs("Metal2") + (n - 1) * CO.rv("Via1")
    assert rel(x.r("A", "A", "B"), r_hand) < 0.02


@pytest.mark.parametrize("change", ["narrow", "long"])
def test_planted_fault_wire_r_scales(tmp_path, change):
    gds, top, f = S.long_wire(tmp_path)
    r0 = E.extract(gds, top).r("A", "A", "B")
    if change == "narrow":
        gds, top, _ = S.long_wire(tmp_path / "f", width=f["width"] / 10)
    else:
        gds, top, _ = S.long_wire(tmp_path / "f", length=f["length"] * 10)
    r1 = E.extract(gds, top).r("A", "A", "B")
    assert rel(r1 / r0, 10.0) < 0.05


def test_planted_fault_added_plate_raises_c(tmp_path):
    gds, top, f = S.long_wire(tmp_path)
    c0 = E.extract(gds, top).nets["A"].c_ground
    d = S.Drawing("wire_plate")
    d.box("Metal1", 0, 0, f["length"], f["width"])
    d.box("Metal1", 40, 1, 60, 21)              # 20 x 20 um plate on the wire
    d.pin("Metal1", "A", 0, 0, S.PIN, f["width"])
    d.pin("Metal1", "B", f["length"] - S.PIN, 0, f["length"], f["width"])
    x = E.extract(d.write(tmp_path / "p"), "wire_plate")
    c1 = x.nets["A"].c_ground
    added = (400 * CO.area_cap["Metal1"].value + 40 * CO.fringe_cap["Metal1"].value) * AF
    assert c1 - c0 == pytest.approx(added, rel=0.02)
    assert x.r("A", "A", "B") < E.extract(gds, top).r("A", "A", "B")      # the plate also adds a parallel path


def test_overlap_coupling_between_layers(tmp_path):
    """A Metal2 line crossing a Metal1 line: overlap cap from the kit's M2/M1 entry; the M1 under it is shielded."""
    d = S.Drawing("cross")
    d.box("Metal1", 0, 0, 20, 2)
    d.pin("Metal1", "X", 0, 0, 0.3, 2)
    d.box("Metal2", 9, -10, 11, 12)
    d.pin("Metal2", "Y", 9, -10, 11, -9.7)
    x = E.extract(d.write(tmp_path), "cross")
    ov = 2 * 2 * CO.overlap_cap[("Metal2", "Metal1")].value * AF
    assert rel(x.coupling_between("X", "Y"), ov) < 0.02
    # M2 ground: its area off the M1 only, plus its full fringe
    cg_y = ((2 * 22 - 4) * CO.area_cap["Metal2"].value + 2 * 24 * CO.fringe_cap["Metal2"].value) * AF
    assert rel(x.nets["Y"].c_ground, cg_y) < 0.02


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    from whittle.extract.flow import extract_block
    d = tmp_path_factory.mktemp("inv")
    gds, top, f = S.inverter_cap(d)
    lvs_net = d / "inv_cap.spice"
    lvs_net.write_text(f["lvs"])
    ext, text, lvs = extract_block(gds, lvs_net, top, d)
    return ext, text, lvs, d, f


def test_inverter_device_terminals(inverter):
    ext, text, lvs, d, f = inverter
    assert lvs.match, lvs.report
    assert not ext.warnings, ext.warnings
    dev = {x.name: x for x in ext.devices}
    assert set(dev) == {"N1", "P1", "1"}       # schematic names MN1, MP1, C1 without their letter
    assert dev["N1"].terminals["D"].startswith("OUT__") and dev["P1"].terminals["D"].startswith("OUT__")
    assert dev["N1"].terminals["G"].startswith("IN__") and dev["N1"].terminals["B"].startswith("VSS__tap")
    assert dev["1"].terminals["mim_top"].startswith("OUT__") and dev["1"].terminals["mim_btm"].startswith("VSS__")
    # a drain sits behind one Cont (17 ohm) plus short Metal1; the cap top plate behind the 40 um wire
    r_d = ext.r("OUT", "OUT", dev["N1"].terminals["D"])
    assert CO.rv("ContActiv") < r_d < CO.rv("ContActiv") + 5
    w_len, w_w = f["out_wire"]
    assert ext.r("OUT", "OUT", dev["1"].terminals["mim_top"]) > 0.9 * CO.rs("Metal1") * (w_len - 1) / w_w
    # OUT carries at least its 40 um wire's plain area + fringe to substrate
    assert ext.nets["OUT"].c_ground > 0.9 * c_plain("Metal1", w_len, w_w)
    # the cmim's own plates (TopMetal1 over Metal5 inside MIM, 6 x 6 um) are the device's, not a parasitic
    plates = 36 * CO.overlap_cap[("TopMetal1", "Metal5")].value * AF
    assert ext.coupling_between("OUT", "VSS") < 0.5 * plates
    # the extracted subcircuit has the schematic name and pins; every device terminal node is in the text
    assert N.schematic_pins(f["lvs"], "inv_cap") == ["IN", "OUT", "VDD", "VSS"]
    assert ".subckt inv_cap IN OUT VDD VSS" in text
    for dv in ext.devices:
        assert all(node in text for node in dv.terminals.values())


def test_inverter_extracted_netlist_simulates(inverter):
    from whittle.netlist.circuit import Circuit
    from whittle.sim.ngspice import corner_libs, fill, run_many
    ext, text, lvs, d, f = inverter
    c = Circuit("inv_cap", ["IN", "OUT", "VDD", "VSS"])
    c.add("MN1", "nmos", ("OUT", "IN", "VSS", "VSS"), w=1e-6, l=0.13e-6)
    c.add("MP1", "pmos", ("OUT", "IN", "VDD", "VDD"), w=2e-6, l=0.13e-6)
    c.add("C1", "cmim", ("OUT", "VSS"), w=6e-6, l=6e-6)
    (d / "sch.spice").write_text(c.sim_spice())
    (d / "ext.spice").write_text(text)
    decks = [(fill("extraction_inverter.sp", view=v, vin=0.6, libs=corner_libs(), dut=d / f"{v[:3]}.spice",
                   cell="inv_cap"), d / v, v) for v in ("schematic", "extracted")]
    sch, ext_r = run_many(decks)
    assert sch.returncode == 0 and ext_r.returncode == 0
    assert abs(sch["vout_dc"] - ext_r["vout_dc"]) < 0.005         # small IR drops only
    # the wiring adds load and series R: slower, but not absurdly
    assert 1.01 * sch["tpd"] < ext_r["tpd"] < 1.5 * sch["tpd"]


def test_hierarchical_cell(tmp_path):
    """Two instances of the inverter cell: devices are found through the sub-circuits, named by instance path,
    and each terminal lands on the top-level net of its own instance; each bulk on its own nearby tap."""
    from whittle.extract.flow import extract_block
    gds, top, f = S.inverter_pair(tmp_path)
    (tmp_path / "pair.spice").write_text(f["lvs"])
    ext, text, lvs = extract_block(gds, tmp_path / "pair.spice", top, tmp_path)
    assert lvs.match, lvs.report
    assert not ext.warnings, ext.warnings
    dev = {d.name: d for d in ext.devices}
    assert set(dev) == {f"{k}.{n}" for k in (1, 2) for n in ("N1", "P1", "1")}
    for k in (1, 2):
        assert dev[f"{k}.N1"].terminals["D"].startswith(f"OUT{k}__")
        assert dev[f"{k}.1"].terminals["mim_top"].startswith(f"OUT{k}__")
        assert dev[f"{k}.P1"].terminals["G"].startswith("IN__")
    assert dev["1.N1"].terminals["B"] != dev["2.N1"].terminals["B"]
    assert ".subckt inv_pair IN OUT1 OUT2 VDD VSS" in text
    # the written (pruned) resistor network keeps the exact effective resistances to 1 %
    from whittle.extract.peer import r_between
    for net in ("IN", "VSS", "VDD"):
        rc = ext.nets[net]
        for a, b in rc.r_between:
            assert r_between(rc.resistors, a, b) == pytest.approx(rc.r_between[(a, b)], rel=0.01)
    # the far instance sits behind more wire than the near one... both behind the Metal3 column and its vias
    assert ext.r("IN", "IN", dev["2.N1"].terminals["G"]) > ext.r("IN", "IN", dev["1.N1"].terminals["G"])


def test_sparse_reduction_matches_a_dense_schur_complement():
    """The mesh reduction (one sparse LU of the internal Laplacian) gives the Schur complement and the
    internal voltages that a dense solve of the whole Laplacian gives, on a random 40 x 40 grid with three
    external nodes (two corners and the far corner)."""
    import numpy as np
    n = 40
    ids = np.arange(n * n).reshape(n, n)
    ia = np.concatenate([ids[:-1, :].ravel(), ids[:, :-1].ravel()])
    ib = np.concatenate([ids[1:, :].ravel(), ids[:, 1:].ravel()])
    g = np.random.default_rng(1).uniform(0.1, 10.0, len(ia))
    sel = [0, n - 1, n * n - 1]
    new = np.empty(n * n, int)
    new[sel] = [0, 1, 2]
    new[[k for k in range(n * n) if k not in sel]] = np.arange(3, n * n)
    ia, ib = new[ia], new[ib]
    w, gred, floating = E._reduce(n * n, 3, ia, ib, g)
    L = np.zeros((n * n, n * n))
    np.add.at(L, (ia, ib), -g)
    np.add.at(L, (ib, ia), -g)
    L[np.diag_indices(n * n)] -= L.sum(1)
    w_ref = -np.linalg.solve(L[3:, 3:], L[3:, :3])
    g_ref = L[:3, :3] + L[:3, 3:] @ w_ref
    assert not floating.any()
    assert np.abs(gred - g_ref).max() < 1e-9 * np.abs(g_ref).max()
    assert np.abs(w - w_ref).max() < 1e-9
    assert np.allclose(gred.sum(1), 0, atol=1e-9 * np.abs(g_ref).max())     # a Laplacian: rows sum to zero


def test_combined_devices_are_split_at_their_places(tmp_path):
    """The kit LVS combines the two parallel diodes into one device (m=2); the extraction splits it back, each
    part on its own cathode node: the far one sits behind the extra 20 um of 0.3 um Metal1."""
    from whittle.extract.flow import extract_block
    gds, top, f = S.diode_pair(tmp_path)
    (tmp_path / "dp.spice").write_text(f["lvs"])
    ext, text, lvs = extract_block(gds, tmp_path / "dp.spice", top, tmp_path)
    assert lvs.match, lvs.report
    assert len(ext.devices) == 2 and all(d.params["m"] == 1 for d in ext.devices)
    nodes = [d.terminals["C"] for d in ext.devices]
    assert len(set(nodes)) == 2
    near, far = sorted(ext.r("C", "C", n) for n in nodes)
    assert near > CO.rv("ContActiv") / 4                     # four contacts in parallel, plus wire
    assert (far - near) == pytest.approx(CO.rs("Metal1") * f["gap"] / 0.3, rel=0.15)
    assert text.count(" dantenna ") == 2


@pytest.fixture(scope="module")
def series_chain(tmp_path_factory):
    from whittle.extract.flow import extract_block
    import series_chain as SC
    d = tmp_path_factory.mktemp("chain")
    gds, top, f = SC.series_chain(d)
    (d / "chain.spice").write_text(f["lvs"])
    ext, text, lvs = extract_block(gds, d / "chain.spice", top, d)
    return ext, text, lvs, f


def test_series_chain_inner_joints_keep_their_lvs_nets(series_chain):
    """Uncontacted inner joints of a serpentine chain, under gate-net Metal1, stay the joints between
    neighbouring devices: same connectivity as the kit LVS extraction, nothing on the gate or any pin net."""
    ext, text, lvs, f = series_chain
    assert lvs.match, lvs.report
    assert E.connectivity_mismatches(ext) == []
    node_net = {n: nm for nm, rc in ext.nets.items() for n in rc.nodes}
    dev = {d.name: d for d in ext.devices}
    assert len(dev) == f["n"]
    for k in range(1, f["n"]):          # device k's source is device k+1's drain, a net of its own
        s, d_next = dev[str(k)].terminals["S"], dev[str(k + 1)].terminals["D"]
        assert node_net[s] == node_net[d_next]
        assert node_net[s] not in ("G", "S", "D", "B")
        users = [(x.name, t) for x in ext.devices for t, nd in x.terminals.items() if node_net.get(nd) == node_net[s]]
        assert sorted(users) == sorted([(str(k), "S"), (str(k + 1), "D")])
        assert sum(ln.startswith("X") and s in ln.split() for ln in text.splitlines()) == 2


def test_connectivity_check_catches_a_terminal_on_the_wrong_net(series_chain):
    """Planted fault: one inner joint moved onto the gate net (the old failure) must be reported."""
    import copy
    ext = copy.deepcopy(series_chain[0])
    dv = next(d for d in ext.devices if d.name == "2")
    dv.terminals["D"] = ext.nets["G"].nodes[0]
    bad = E.connectivity_mismatches(ext)
    assert bad and any("2.D" in b for b in bad)
