"""The amplifier's parasitic budget: what its layout may add, as data (one table per load class).

A design with no margin before layout cannot survive any layout, so the schematic is sized against this
budget (the `annotated` view: the schematic with the drawn junction geometry and every allowance below
at its maximum), and the layout is then held to it (issue 14: our extraction and magic's, net by net).

Where the numbers come from (`../shared/notes/amp-post-layout-facts.md`, measured on this kit):
  - capacitance to a rail is cheap: at most 0.9 deg of phase margin per net at magic's figures, so the
    ground allowances are generous (about 1.5x what magic extracted on the shipped layout);
  - couplings inside the high-impedance cluster X / G1 / F / A are not (G1-X 1.2 fF cost 5.2 deg in the
    light class), so each pair gets 0.3 fF: a few um of parallel run at minimum spacing, or a VSS/VDD
    shield between them;
  - output-stage nets beside the booster's input side close a positive loop with the amplifier's whole
    gain in it (2.6 fF an-BH / an-MID gave right-half-plane poles): at most 0.05 fF, i.e. never side by
    side, the output stage at the far end of the block;
  - a bias net is not a shield (BH-pb 6.9 fF cost 2.3 deg): bias nets against the cluster 0.05 fF.

Nets are grouped; a pair's allowance is that of its groups (PAIR_RULES, first match), else DEFAULT_PAIR.
`annotation_lines()` writes the budget as SPICE capacitors for the annotated view.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

# ---- net groups (names as in whittle.netlist.amp) -----------------------------------------------
CLUSTER = ("X", "G1", "F", "A", "DA", "VGRF", "an", "ap")        # high-impedance loop nets
INPUT = ("INP", "INN", "n1p", "n1n", "t1", "ta", "DM", "la1", "la2", "b1", "bs")   # pairs, loads, tails
OUTPUT = ("BH", "BL", "MID", "OUT")                               # class-B drive and output
BIAS = ("pb", "nb", "VRA", "tv", "DV", "rs", "S", "ncg", "nc")   # bias and replica nets (not AC ground)
RAILS = ("VDD", "VSS")

# ground allowance [fF] per net (to VSS/VDD, substrate and wells), with how a compact floorplan meets it
GROUND = {
    "A":    (10.0, "the hub: M2's gate, Cm's plate, Rf, MB_T, the sink, the Rm pair and the clamp within ~60 um of Metal1/2"),
    "X":    (6.0,  "Cm's lower plate (Metal5 over field, ~3 fF) and one short strap to the main load's drain"),
    "G1":   (5.0,  "booster mirror output to MB_T's gate and Cf's plate: one strap of ~20 um"),
    "F":    (8.0,  "Cf's lower plate (Metal5, ~3.4 fF at 0.37 pF) and MRF's source beside it"),
    "DA":   (5.0,  "booster mirror diode: the two load gates and MAP_T's drain, in one row"),
    "VGRF": (5.0,  "the Rf replica's gate line to MRF, drawn next to it"),
    "an":   (2.5,  "inner node of a shared-diffusion stack: its diffusion only, no wire"),
    "ap":   (2.5,  "inner node of a shared-diffusion stack: its diffusion only, no wire"),
    "n1p":  (2.0,  "inner node of a shared-diffusion stack"),
    "n1n":  (2.0,  "inner node of a shared-diffusion stack"),
    "la1":  (2.0,  "inner node of a shared-diffusion stack"),
    "la2":  (2.0,  "inner node of a shared-diffusion stack"),
    "b1":   (2.0,  "inner node of a shared-diffusion stack"),
    "bs":   (2.0,  "inner node of a shared-diffusion stack"),
    "t1":   (4.0,  "the main pair's common source to its tail, under the pair"),
    "ta":   (4.0,  "the booster pair's common source to its tail, under the pair"),
    "DM":   (5.0,  "the main mirror's gates and the Rx chain's end"),
    "INP":  (12.0, "pin to both pairs' gates"),
    "INN":  (12.0, "pin to both pairs' gates"),
    "BH":   (10.0, "M2S drain, MLN and MON gate in the output column"),
    "BL":   (10.0, "M2 drain, MLP and MOP gate in the output column"),
    "MID":  (6.0,  "between the two level-shift diodes"),
    "OUT":  (25.0, "the output pin and the followers' wide sources"),
    "pb":   (20.0, "the PMOS bias line along the PMOS row"),
    "nb":   (20.0, "the NMOS bias line along the NMOS row"),
    "VRA":  (6.0,  "replica of V_A, local to the Rm pair and the clamp"),
    "tv":   (3.0,  "the Rm pair's tail, under the pair"),
    "DV":   (3.0,  "the Rm loop's mirror, one row"),
    "rs":   (4.0,  "the bias resistor's head"),
    "S":    (4.0,  "the start-up node beside its capacitor"),
}
DEFAULT_GROUND = 2.0     # any other routed net (chain inner nodes live inside their device: no wire)

# pair allowances [fF]: (group a, group b, fF, why); symmetric, first match wins. ISLAND (G1 and F, the Cf/Rf
# island of the booster's Miller loop) is a part of CLUSTER and matched first: above the booster zero Cf ties
# G1 to F and the pair floats on Rf, so a few aF of signal injected there are the booster's own feedback
# current (measured: 0.05 fF from each of BH, BL, MID into G1 and F moved the light class's 2.55 MHz
# complex pair 0.13 MHz towards the right half plane per pair).
ISLAND = ("G1", "F")
PAIR_RULES = [
    (ISLAND, OUTPUT, 0.01, "forbidden, stricter: G1/F in a VSS/VDD-walled pocket beside Cf, >= 10 um and two rails "
                           "from the output column"),
    (ISLAND, BIAS, 0.02, "G1/F pocket walled by rails: no bias line enters it"),
    (ISLAND, INPUT, 0.05, "G1/F pocket walled by rails; the booster mirror's output strap leaves it on the far side"),
    (OUTPUT, CLUSTER, 0.05, "forbidden: output stage beside the booster / node A closes a positive loop"),
    (OUTPUT, INPUT, 0.05, "forbidden: output stage beside the input pairs"),
    (CLUSTER, CLUSTER, 0.3, "inside the high-impedance cluster: short parallel runs or a rail shield"),
    (CLUSTER, INPUT, 0.1, "cluster beside the pairs and loads: neighbours in the floorplan, a rail between"),
    (CLUSTER, BIAS, 0.05, "a bias net is no shield: bias lines run along the rows' outer edges, a rail between"),
    (OUTPUT, OUTPUT, 2.0, "inside the output column: the class-B devices are neighbours"),
    (OUTPUT, BIAS, 0.05, "bias lines stay out of the output column (pb-BH at M2S excepted, below)"),
    (INPUT, INPUT, 0.5, "inside the input pairs and their loads"),
    (INPUT, BIAS, 0.3, "tails and mirrors on the bias lines"),
    (BIAS, BIAS, 0.5, "the bias generator's own nets"),
]
DEFAULT_PAIR = 0.05
# explicit pairs that the group rules would set otherwise, with the reason
PAIR_OVERRIDES = {
    ("INN", "INP"): (6.0, "the pins run side by side into interleaved pair gates"),
    ("BH", "pb"): (0.5, "M2S: its gate line pb beside its drain strap BH in the output column"),
}
# nets that must be shielded by VSS or VDD (not by a bias net) wherever they run beside another signal
SHIELDED = ("A", "G1", "F", "X")
# the groups by name, in matching order (ISLAND before CLUSTER: G1 and F are in both)
GROUPS = {"island": ISLAND, "cluster": CLUSTER, "input": INPUT, "output": OUTPUT, "bias": BIAS}


def group_of(net: str):
    """The first group that holds net (ISLAND before CLUSTER: G1 and F are both)."""
    for g in GROUPS.values():
        if net in g:
            return g
    return None


def pair_allowance(a: str, b: str) -> tuple:
    """(fF, reason) of the coupling the layout may add between nets a and b."""
    key = tuple(sorted((a, b)))
    if key in PAIR_OVERRIDES:
        return PAIR_OVERRIDES[key]
    for x, y, f, why in PAIR_RULES:
        if (a in x and b in y) or (a in y and b in x):
            return f, why
    return DEFAULT_PAIR, "any other pair: apart in the floorplan"


@dataclass
class Budget:
    load_class: str
    ground: dict          # net -> fF
    pairs: dict           # (a, b) -> fF

    def total_fF(self) -> float:
        return sum(self.ground.values()) + sum(self.pairs.values())


def routed_nets(circuit) -> list:
    """Nets with wiring between devices: every net of the circuit but the rails and the inner nodes of a
    series stack drawn as one device (names <dev>_s<k>, e.g. mrfd_s3)."""
    nets = set()
    for d in circuit.devices:
        nets.update(d.nodes)
    inner = re.compile(r"^(rx\d+|su\d+|.*_s\d+)$")
    return sorted(n for n in nets if n not in RAILS and not inner.match(n))


def budget_for(circuit, load_class: str) -> Budget:
    nets = routed_nets(circuit)
    ground = {n: GROUND.get(n, (DEFAULT_GROUND, ""))[0] for n in nets}
    pairs = {}
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            pairs[(a, b)] = pair_allowance(a, b)[0]
    return Budget(load_class, ground, pairs)


def annotation_lines(b: Budget) -> list:
    """The budget at its worst as SPICE capacitors (ground allowances to VSS: AC-equivalent to VDD)."""
    out = [f"* parasitic budget ({b.load_class}): every allowance at its maximum"]
    for i, (n, c) in enumerate(sorted(b.ground.items())):
        out.append(f"Cbg{i} {n} VSS {c:.4g}f")
    for i, ((x, y), c) in enumerate(sorted(b.pairs.items())):
        out.append(f"Cbc{i} {x} {y} {c:.4g}f")
    return out


def _gname(g) -> str:
    return next((name for name, members in GROUPS.items() if members == g), "other")


def as_dict(b: Budget) -> dict:
    """The budget as sizing.json holds it."""
    return {"load_class": b.load_class,
            "groups": {name: list(members) for name, members in GROUPS.items()},
            "ground_fF": {n: {"max": c, "how": GROUND.get(n, (c, "inside a device or a short local strap"))[1]}
                          for n, c in sorted(b.ground.items())},
            "pair_rules_fF": [{"a": _gname(x), "b": _gname(y), "max": f, "why": why} for x, y, f, why in PAIR_RULES],
            "pair_overrides_fF": {f"{a}-{c}": {"max": f, "why": why} for (a, c), (f, why) in PAIR_OVERRIDES.items()},
            "default_pair_fF": DEFAULT_PAIR, "shielded": list(SHIELDED),
            "forbidden_pairs": sorted(f"{a}-{c}" for (a, c), f in b.pairs.items() if f <= 0.05 and
                                      "output" in {_gname(group_of(a)), _gname(group_of(c))} and
                                      {_gname(group_of(a)), _gname(group_of(c))} & {"island", "cluster", "input"}),
            "total_fF": round(b.total_fF(), 3)}


def table_lines(b: Budget) -> list:
    """The budget as `make sizing` prints it: per net the ground allowance, its coupling allowances summed,
    and how a compact floorplan meets it; then the pair rules."""
    cpl = {n: 0.0 for n in b.ground}
    for (x, y), f in b.pairs.items():
        cpl[x] += f
        cpl[y] += f
    lines = [f"parasitic budget ({b.load_class}): what the layout may add; the annotated view holds every "
             f"allowance at its maximum ({b.total_fF():.0f} fF in all)",
             f"  {'net':6} {'group':8} {'to rails':>9} {'couplings':>10}  how a compact floorplan meets it"]
    for n in sorted(b.ground, key=lambda n: (_gname(group_of(n)), n)):
        how = GROUND.get(n, (0, "inside a device or a short local strap"))[1]
        lines.append(f"  {n:6} {_gname(group_of(n)):8} {b.ground[n]:7.2f}fF {cpl[n]:8.2f}fF  {how}")
    lines.append(f"  pair allowances (fF, first match; any other pair {DEFAULT_PAIR}):")
    for x, y, f, why in PAIR_RULES:
        lines.append(f"    {_gname(x):8} - {_gname(y):8} {f:5.2f}  {why}")
    for (x, y), (f, why) in PAIR_OVERRIDES.items():
        lines.append(f"    {x:8} - {y:8} {f:5.2f}  {why}")
    lines.append(f"  shielded by VSS/VDD (never by a bias net) wherever they run beside another signal: "
                 f"{', '.join(SHIELDED)}")
    return lines
