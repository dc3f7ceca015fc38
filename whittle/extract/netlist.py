"""Extracted netlist: the block's devices (as the kit LVS extracted them from the layout and cross-referenced
to the schematic names) with each device terminal on its own sub-node, the per-net resistor networks between
those sub-nodes and the pins, capacitance of every node to the substrate (written to the substrate net's tie
node), and coupling capacitance between nodes of different nets. One ngspice subcircuit with the SAME name and
pins as the schematic one, calling the kit's model subcircuits (X-lines, as Circuit.sim_spice() does).

The R and C written here are layout parasitics, the usual content of a post-layout netlist; they are not
design elements of the block."""
from __future__ import annotations

import math
import re
from pathlib import Path

from whittle.extract.engine import Extraction, _safe

LETTER = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
          "cap_cmim": "C", "rppd": "R", "rsil": "R", "rhigh": "R", "dantenna": "D", "dpantenna": "D"}
MIN_CAP = 1e-19     # F: smaller caps (0.1 aF) are dropped from the netlist, their sum is reported


def schematic_pins(spice_text: str, name: str) -> list:
    """Pin order of `.subckt name ...` in a SPICE text (continuation lines included)."""
    text = re.sub(r"\n\+", " ", spice_text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"no .subckt {name} in the schematic netlist")
    return [t for t in m.group(1).split() if "=" not in t]


def _u(v, unit="u"):
    return f"{v:.6g}{unit}"


def _device_line(dev) -> str:
    p = dev.params
    letter = LETTER.get(dev.model, "X")
    base = dev.name.split(".")[-1]
    prefix = ".".join(dev.name.split(".")[:-1])
    nm = base if base[:1].upper() == letter else letter + base
    nm = _safe((prefix + "_" if prefix else "") + nm)
    nodes = " ".join(dev.terminals[t] for t in dev.order)
    if letter == "M":
        par = (f"w={_u(p['W'])} l={_u(p['L'])} ng=1 m=1 as={_u(p.get('AS', 0), 'p')} ad={_u(p.get('AD', 0), 'p')} "
               f"ps={_u(p.get('PS', 0))} pd={_u(p.get('PD', 0))}")
    elif dev.model == "cap_cmim":
        par = f"w={_u(p['w'])} l={_u(p['l'])} m={int(p.get('m', 1) or 1)}"
    elif letter == "R":
        # postsim=1: the kit model then leaves out the head/contact resistance and head caps that this
        # extraction adds as wiring (resistors_mod.lib: rz - rqrc/w, a0/p0 terms)
        par = (f"w={_u(p['w'])} l={_u(p['l'])} b={int(p.get('b', 0))} ps={_u(p.get('ps', 0.18))} "
               f"m={int(p.get('m', 1) or 1)} postsim=1")
    elif letter == "D":
        # the LVS deck gives area and perimeter; the model takes w and l: the rectangle with that A and P
        a, per = p["A"], p["P"]
        half = per / 4
        disc = max(half * half - a, 0.0)
        w, l = half + math.sqrt(disc), half - math.sqrt(disc)
        par = f"w={_u(w)} l={_u(l)}"
    else:
        par = " ".join(f"{k}={v:g}" for k, v in p.items())
    return f"X{nm} {nodes} {dev.model} {par}"


def extracted_spice(ext: Extraction, pins: list, subckt: str | None = None, substrate: str = "VSS") -> str:
    """ngspice text of the extracted subcircuit. Caps to substrate go to one tap node of the substrate net (the
    substrate itself is not resistive in this model) or, without taps, its first node."""
    name = subckt or ext.top
    sub = ext.nets.get(substrate)
    if sub is None:        # e.g. a primitive cell without a VSS net: substrate = the simulator's ground
        gnd = "0"
    else:
        gnd = sorted(sub.taps)[0] if sub.taps else sub.nodes[0]
    all_nodes = {n for rc in ext.nets.values() for n in rc.nodes}
    missing = [p for p in pins if p not in all_nodes]
    if missing:
        raise ValueError(f"schematic pins {missing} have no labelled node in the layout")
    L = [f"* {name}: extracted by whittle.extract (R/C from the kit's ITF and magic extract tech)",
         f"* coupling / fringe-shielding cut-off {ext.cutoff_um:g} um; substrate node {gnd}",
         f".subckt {name} {' '.join(pins)}"]
    L.append("* devices (layout parameters, terminals on their own sub-nodes)")
    for dev in ext.devices:
        L.append(_device_line(dev))
    k_r = k_c = 0
    dropped = 0.0
    # a net that reaches no device and no pin (e.g. the joint inside series devices the LVS deck combined)
    # would be a floating node: its C is reported, not written
    used = {n for d in ext.devices for n in d.terminals.values()} | set(pins)
    floating = {nm for nm, rc in ext.nets.items() if not used & set(rc.nodes)}
    for nm in sorted(floating):
        L.append(f"* net {nm}: reaches no device or pin; {ext.nets[nm].c_ground * 1e15:.4g} fF to substrate not written")
    for nm in sorted(set(ext.nets) - floating):
        rc = ext.nets[nm]
        L.append(f"* net {nm}: {len(rc.nodes)} nodes, {len(rc.resistors)} R, C to substrate {rc.c_ground * 1e15:.4g} fF")
        for a, b, r in rc.resistors:
            k_r += 1
            L.append(f"Rpar{k_r} {a} {b} {r:.6g}")
        for node, c in rc.cap_ground.items():
            if node == gnd:
                continue
            if c < MIN_CAP:
                dropped += abs(c)
                continue
            k_c += 1
            L.append(f"Cpar{k_c} {node} {gnd} {c:.6g}")
    L.append("* coupling between nets")
    float_nodes = {n for nm in floating for n in ext.nets[nm].nodes}
    for (a, b), c in sorted(ext.couplings.items()):
        if a in float_nodes or b in float_nodes:
            continue
        if c < MIN_CAP:        # tiny, or a negative remainder of the shielding corrections
            dropped += abs(c)
            continue
        if abs(c) < MIN_CAP:
            dropped += abs(c)
            continue
        k_c += 1
        L.append(f"Cpar{k_c} {a} {b} {c:.6g}")
    L.append(f"* {k_r} resistors, {k_c} capacitors; {dropped * 1e18:.3g} aF in caps below {MIN_CAP * 1e18:g} aF dropped")
    L.append(".ends")
    return "\n".join(L) + "\n"


def write_extracted(ext: Extraction, schematic_spice: str, path, subckt: str | None = None,
                    substrate: str = "VSS") -> str:
    name = subckt or ext.top
    text = extracted_spice(ext, schematic_pins(schematic_spice, name), name, substrate)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
