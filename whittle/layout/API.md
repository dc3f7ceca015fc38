# whittle.layout — layout primitives and sign-off wrappers (one page)

All geometry is klayout.db, integer dbu (1 dbu = 1 nm), snapped to the 5 nm grid. Rule values come
from the kit's `sg13g2_tech_mod.json` at import (`whittle.layout.layers.rule("Cnt_a") -> 160`).
Every generator returns a `Primitive(cell, circuit, pins, ly)`:
`prim.cell` (klayout.db.Cell), `prim.circuit` (a `whittle.netlist.circuit.Circuit` = its LVS/sim
netlist), `prim.pins` (list of `Pin(net, metal, box)`), `prim.pin("D")`, `prim.write(gds, spice)`,
`prim.area_um2()`. Pass `ly=` to build several primitives into one Layout (needed for `place`).

## Pins and labels
A pin = metal drawing x/0 + the same box on x/2 + a net-name text on x/25 (the only datatype the
kit's LVS reads as a name). Generators take `labels=True`; `place(..., flatten=True)` drops them.

## Primitives (sizes in um)
| call | pins (metal) | notes |
|---|---|---|
| `mos.nmos(w, l, ng=1, tap=True)` / `mos.pmos(...)` / `mos.mos(kind, ...)` | D (Metal2 strap), G (Metal1 bar above), S (Metal1 bus below), B (Metal1 tie row at the bottom) | w = total width, w/ng >= 0.30 and on the 5 nm grid; pmos draws NWell + ntap; `tap=False` leaves B out of the layout (the block ties the body) |
| `cap.cmim(w, l)` | PLUS (TopMetal1 plate), MINUS (Metal5 plate) | side 1.64..28.8 (TM1.a, Slt.c) |
| `cap.cmim_array(w, l, pattern, nets={}, bottom="BOT")` | one TopMetal1 bar per top net (left of array), `bottom` on Metal5 | pattern = row strings, e.g. `cap.common_centroid(4, dummies=True)` -> DDDDDD/DABBAD/DBAABD/DDDDDD; map 'D' to `bottom` to short dummies (then they are not in the Circuit: extraction drops shorted caps); unit l must hold one 2 um TopMetal2 stripe per group in the row (l >= 4*groups-2) |
| `res.rppd(w, l, segments=1, tie=True)` | A, B (Metal1 head pads), BULK (ptap row) | segments>1 = folded: n series bodies joined by Metal1; the Circuit has n rppd (internal nets N1..) |
| `mos.tie_row(cell, pins, "ptap"|"ntap", x0, x1, y0, net)` | net (Metal1) | a body-tie strip one contact high (ptap keeps pSD.k) |
| `pairs.matched_row(kind, w_unit, l, "DABBAD", nets={"A": ("GA","DA"), ...})` | gate nets (Metal2 tracks above), drain nets (Metal3 tracks over the Activ), S (Metal1 bus), B | a letter = one unit of 2 fingers sharing a drain; all units share S/B; two letters may share a gate net (mirror); 'D' = dummy units, ends only, tied G=D=S; default nets GA/DA, GB/DB |
| `pairs.matched_rows(kind, w_unit, l, ["DABBAD","DBAABD"], nets)` | as above, on the bottom row | rows stacked, each net joined on a Metal4 strap left of the rows |
| `pairs.common_centroid_pair(kind, w_unit, l, units=2, nets=None, dummies=True)` | GA DA GB DB S B | 2-D ABBA/BAAB; each device W = 4*units*w_unit |
| `pairs.interdigitated_pair(kind, w_unit, l, units=2, nets=None, dummies=True)` | same | one row ABAB.. |
| `guard.guard_ring("ptap"|"ntap", w, h, net=None, open_side=None)` | net on the bottom bar (Metal1) | inner opening w x h at (0,0); open_side 'bottom'/'right'/'top'/'left'; ntap draws its NWell |
| `guard.draw_ring(cell, pins, kind, inner_box_dbu, net, open_side)` | | draw a ring around any box in your own cell; `guard.RING_GAP` (0.5 um) is a safe gap to devices |
| `guard.ringed(prim_built_with_tap=False, "ptap"|"ntap", net="B")` | prim's pins + ring = body | device(s) inside a ring that is their tie (pmos: one NWell under both) |
| `stacks.narrow_mos(kind, w, l, ng, name, ly)` | as mos.mos | w/ng < 0.30: dogbone Activ with 0.30 um contact pads (as the kit PCell) |
| `stacks.chain_prim(kind, w, l, n, name, ly)` | D (Metal2), G (Metal1 bar above), S (Metal1 bus), B | n equal MOS in series, one gate: n Activ strips under one poly, joined by bends (inner nodes uncontacted); any strip width (bar clears wide strips by Cnt.e) |
| `stacks.diode_chain_prim(kind, w, l, n, name, ly)` | D (Metal2), S (Metal1 bus), B | n equal diode-connected MOS in series (w < 0.30) on one dogbone; each gate head sits over its drain pad and is tied to it, so there is no G pin |
| `diode.diode_stripes("dantenna"|"dpantenna", w, l, n=1)` | stripes' net on a Metal1 bar above, ties' net on a bar below: dantenna C above / A below; dpantenna A above / C below | n stripes w x l with a tie stripe on each side, Recog.diode 99/31 on each; Circuit: n diodes (A = w*l, P = 2(w+l)) |

`prim.substrate` names the pin that is tied to the p-substrate (nmos/pair B, rppd BULK, dantenna A,
ptap ring net): in a chip these are all one net, so the block netlist must give them one name.
Limits: MOS finger width >= 0.30 um (one contact), w/ng on the 5 nm grid; cmim unit side 1.64..28.8 um;
rppd w >= 0.5, l >= 0.5.

## Building a block
```python
from whittle.layout.layers import new_layout
from whittle.layout.cell import place, add_devices, label_net
from whittle.layout.route import connect, wire, via_stack
ly = new_layout(); top = ly.create_cell("amp"); c = Circuit("amp", ["INP", "INN", "OUT", "VDD", "VSS"])
n = nmos(2, 0.5, 2, ly=ly)
nets = {"D": "X1", "G": "INP", "S": "TAIL", "B": "VSS"}
pn = place(top, n, x, y, rename=nets)            # copies shapes without labels; returns {"D": Pin, ...}
add_devices(c, n, nets, "M1")                     # the same device in the block's flat Circuit
connect(top, pn["D"], other["D"], "Metal3")       # via stacks at both pins + an L-shaped wire
label_net(top, "OUT", pin.metal, pin.box)         # block pins: label on x/2 + x/25
```
`place(..., flatten=False)` keeps the subcell with its labels; then the block Circuit uses
`c.add("X1", "sub", nodes, sub=prim.circuit)` (deep LVS compares cell by cell; it works too).
Routing (`whittle.layout.route`): `via_stack(cell, x, y, "Metal1", "Metal4", w=0, h=0)` lands legal
pads on every metal between (returns the top pad); `wire(cell, "Metal3", [(x, y), ...], width)`;
`connect(cell, pin_a, pin_b, metal, corner="hv"|"vh", a_at=(fx, fy), b_at=...)` — a_at picks the
point inside the pin box as fractions of its size. Stacks and wires are legal by themselves;
keeping them clear of other nets (min_space(metal)) is the caller's job: a stack leaves a pad on
every metal between pin and route layer. `via_array(cell, "Via2", box)` fills a box with cuts.

## Sweep, batch checks, area table
`whittle.layout.sweep.build(dir)` makes every sweep cell under one top `sweep_all` (one DRC run),
`sweep.batch_netlist(made, top, path)` one hierarchical netlist (one deep LVS run compares each cell
against its .subckt; the top gets a named stub on every pin so the subcircuit pins survive).
`python -m whittle.layout.area_table [docs/area-table.md]` regenerates the table against the kit PCells.

## Rendering
`python -m whittle.layout.render X.gds X.png [--top T]` or `render.render_cell(cell, png)` — kit colours.

## Sign-off
```python
from whittle.signoff.drc import run_drc, run_drc_many      # -> DrcResult(total, per_rule, report, wall_s)
from whittle.signoff.lvs import run_lvs, run_lvs_many      # -> LvsResult(match, report, lvsdb, wall_s)
r = run_drc("build/x/amp.gds", "amp", "build/x/drc_amp")    # main + maximal + antenna, --no_density
l = run_lvs("build/x/amp.gds", "build/x/amp.spice", "amp", "build/x/lvs_amp")   # deep, strict ports
```
CLI: `python -m whittle.signoff.drc X.gds [--top T] [--run-dir D]` and
`python -m whittle.signoff.lvs X.gds X.spice [--top T] [--run-dir D]`; both exit 1 on any violation /
mismatch. DRC takes ~15 s per run (start-up dominated) — put many cells in one GDS under one top.
LVS takes ~4 s per cell; `run_*_many([...])` runs jobs in parallel (nproc). The LVS report lists
unmatched devices with their parameters (W/L for MOS, A/P for cmim, w/l/b/ps for rppd), nets and pins.
Write the netlist with `circuit.lvs_spice()`; block pins must carry x/25 labels with the same names.
