"""The amplifier's `annotated` view: the schematic netlist with (1) every MOS device's junction geometry as
drawn (as/ad/ps/pd of the layout's own primitives: fingers, dogbones, serpentines) and (2) the parasitic
budget of whittle.sizing.budget at its worst (every ground allowance and every allowed coupling at its
maximum). A design that holds its rows on this view leaves its layout the budget to spend
(issue 13); the layout is then held to the budget (issue 14).

The junction geometry is measured, not assumed: each device is drawn with the layout's primitive
(whittle.blocks.amp.device_prim, the same call the block layout makes), and the source/drain diffusion
pieces (Activ minus GatPoly, touching a gate) are measured with klayout.db. Plain fingers give the kit
model's own default geometry (z1 = 0.34 um end columns, z2 = 0.38 um inner ones); narrow devices drawn
as dogbones (0.30 um contact pads) and series stacks drawn as serpentines (uncontacted bends) differ.
A diffusion piece shared by two series devices is split half to each (the junction is counted once).

The capacitors written here stand for layout parasitics, as an extracted netlist's do: they are not
design elements of the block (the signed-off netlist is the schematic's)."""
from __future__ import annotations

import klayout.db as db

from whittle.layout.layers import li, new_layout
from whittle.netlist.circuit import Circuit, um

DBU_UM = 1e-3        # layout database unit (um)


def _pieces(cell, ly) -> list:
    """Source/drain diffusion pieces of one primitive: (x_um, y_um, area_m2, perimeter_m), pieces of
    Activ minus GatPoly that touch a gate (the body-tie Activ does not)."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(li(ly, name)))
    act = region("Activ").merged()
    poly = region("GatPoly").merged()
    gate = act & poly
    diff = (act - poly).merged()
    out = []
    for p in diff.each():
        r = db.Region(p)
        if r.interacting(gate.sized(1)).is_empty():
            continue
        c = p.bbox().center()
        out.append((c.x * DBU_UM, c.y * DBU_UM, p.area() * (DBU_UM * 1e-6) ** 2, p.perimeter() * DBU_UM * 1e-6))
    return out


def drawn_junctions(circuit: Circuit) -> dict:
    """{device name: {as, ad, ps, pd}} in m2 / m for every MOS of the circuit, from its drawn primitive."""
    from whittle.blocks.amp import device_prim, layout_devices
    out = {}
    ly = new_layout()
    for ld in layout_devices(circuit):
        pr = device_prim(ld, ly)
        pcs = _pieces(pr.cell, ly)
        n_chain = ld.params.get("chain") or ld.params.get("dchain")
        if not n_chain:
            # fingers (mos) or dogbone pads (narrow_mos): columns alternate S, D, S, ... from the left
            pcs.sort(key=lambda t: t[0])
            s = [t for i, t in enumerate(pcs) if i % 2 == 0]
            d = [t for i, t in enumerate(pcs) if i % 2 == 1]
            out[ld.name] = {"as": sum(t[2] for t in s), "ad": sum(t[2] for t in d),
                            "ps": sum(t[3] for t in s), "pd": sum(t[3] for t in d)}
            continue
        # a chain of n series devices: pieces D, N1, ..., N(n-1), S (serpentine: top to bottom; the
        # diode dogbone: left to right); device k (1-based) has drain piece k-1 and source piece k
        if ld.params.get("chain"):
            pcs.sort(key=lambda t: -t[1])
        else:
            pcs.sort(key=lambda t: t[0])
        if len(pcs) != n_chain + 1:
            raise ValueError(f"{ld.name}: {len(pcs)} diffusion pieces for a chain of {n_chain}")
        names = _chain_names(circuit, ld, n_chain)
        for k, nm in enumerate(names, 1):
            dpc, spc = pcs[k - 1], pcs[k]
            fd = 1.0 if k == 1 else 0.5
            fs = 1.0 if k == n_chain else 0.5
            out[nm] = {"ad": dpc[2] * fd, "pd": dpc[3] * fd, "as": spc[2] * fs, "ps": spc[3] * fs}
    return out


def _chain_names(circuit, ld, n):
    """The schematic names of the n devices a layout chain stands for, drain end first."""
    names, node = [], ld.nodes[0]
    mos = [d for d in circuit.devices if d.kind in ("nmos", "pmos")]
    for _ in range(n):
        nxt = [d for d in mos if d.nodes[0] == node and d.params["w"] == ld.params["w"]
               and d.params["l"] == ld.params["l"] and d.role == ld.role and d.name not in names
               and (d.nodes[1] == d.nodes[0] if ld.params.get("dchain") else d.nodes[1] == ld.nodes[1])]
        if len(nxt) != 1:
            raise ValueError(f"{ld.name}: cannot follow the chain at node {node}")
        names.append(nxt[0].name)
        node = nxt[0].nodes[2]
    return names


def with_junctions(circuit: Circuit, junctions: dict | None = None) -> Circuit:
    """A copy of the circuit whose MOS devices carry their drawn as/ad/ps/pd."""
    from dataclasses import replace
    junctions = drawn_junctions(circuit) if junctions is None else junctions
    c = Circuit(circuit.name, list(circuit.pins), notes=list(circuit.notes))
    for d in circuit.devices:
        j = junctions.get(d.name)
        c.devices.append(replace(d, params=dict(d.params, **({"junction": j} if j else {}))))
    return c


def annotated_spice(circuit: Circuit, load_class: str, budget=None, junctions: dict | None = None) -> str:
    """ngspice text of the annotated view (subcircuit name and pins as the schematic's)."""
    from whittle.sizing.budget import annotation_lines, budget_for
    c = with_junctions(circuit, junctions)
    b = budget or budget_for(circuit, load_class)
    lines = [f"* {circuit.name}: annotated view generated by whittle-pads: the schematic with the drawn "
             f"junction geometry and the parasitic budget at its worst"]
    body = c.sim_lines()
    lines += body[:-1] + annotation_lines(b) + [body[-1]]
    return "\n".join(lines) + "\n"


def junction_text(j: dict) -> str:
    return f"as={j['as'] * 1e12:.6g}p ad={j['ad'] * 1e12:.6g}p ps={um(j['ps'])} pd={um(j['pd'])}"
