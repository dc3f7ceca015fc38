# Parasitic extraction (`whittle/extract/`)

Our own R and C extraction of every net of a block GDS. It is built on klayout.db and numpy. `make pex` runs it
(`whittle.extract.flow:run`). The coefficients are read from the kit's files at run time. The table
[extraction-coefficients.md](extraction-coefficients.md) names the file and entry of each coefficient; it is
written by `python -m whittle.extract.coefficients`. The comparison with klayout-pex is in
[extraction-peer.md](extraction-peer.md), written by `python -m whittle.extract.peer`.

## Flow per block
1. Kit LVS (`whittle.signoff.lvs.run_lvs`, deep mode) against `build/<variant>/<block>.spice`. From its `.lvsdb`
   the flow takes every device, including those inside sub-circuits, with:
   * its layout parameters;
   * its schematic name (from the cross-reference; instance path joined with `.`);
   * the geometry of each terminal.
2. `engine.extract(gds, top, lvsdb)`. The top cell is flattened. Nets come from our own connectivity:
   * GatPoly without the PolyRes bodies, then Cont, Metal1 … TopMetal2 and their vias, and Vmim;
   * n-wells through their n+ taps;
   * names from the top cell's texts on datatype 25.
3. `netlist.extracted_spice()` writes `build/<variant>/<block>_extracted.spice`. It is one ngspice subcircuit with
   the schematic's name and pin order, and has:
   * X-lines of the kit models with layout W/L/AS/AD/PS/PD;
   * every device terminal on its own node;
   * the R network of each net;
   * C to substrate, on one tap node of the substrate net `VSS`;
   * coupling C between nodes of different nets.
4. The block's benches re-run with `view="extracted"`: `whittle.benches.<block>.run_<block>_benches(variant,
   outdir, view="extracted", netlist_text=...)`. A per-net summary goes to `build/<variant>/pex/<block>/nets.json`.

## Resistance
Each polygon of a net on each conductor layer is meshed on its own rectilinear grid:
* Grid lines sit at the polygon's vertices and at the edges of every cut, pin and device terminal on it.
* No cell is longer than 5 µm.
* Neighbouring cells are joined by the sheet resistance (finite volumes).
* Cuts add RPV per cut: Cont on poly, ContIntActiv, Via1–4, TopVia1/2, and for Vmim the TopVia1 value (the kit
  gives none).

The external nodes are:
* pins (the pin polygon on datatype 2 under a label, or the label point), shorted over their area;
* device terminals:
  * S/D and diode diffusions through their contacts;
  * a gate to the poly over its channel;
  * a cmim top plate through its Vmim cuts and the bottom plate to the Metal5 under the MIM;
  * rppd ends to the poly head;
* one node per substrate or well tap (each tap's contacts). A bulk terminal connects to the nearest tap of its net.

The mesh is reduced exactly onto the external nodes (Schur complement: one sparse LU of the internal
Laplacian with scipy, every external node's column solved with it; the tests check it against a dense
Schur complement. The earlier dense solve / Jacobi CG took 297 s on the heavy ESD cell's pad net, the LU 3.6 s). The result is a resistor between every pair of external nodes of the net.

## Capacitance
The coefficients are those of the magic extract tech, nominal variant:
* **Area to substrate:** a conductor's area that no lower conductor shields.
* **Overlap:** area over a lower conductor of another net couples to that net with the kit's overlap coefficient.
  The nearest lower layer shields the layers below it. Gate poly over Activ and the TopMetal1/Metal5 overlap
  inside MIM are not counted, because they belong to the device models.
* **Fringe:** each edge gets the kit's perimeter coefficient. Where a same-layer shape stands at distance s within
  the cut-off, the fringe is scaled by (2/π)·atan(s/h). Here h = ε_ox/areacap, the layer height implied by the
  kit's own area coefficient.
* **Same-layer coupling:** facing edges of two nets within the cut-off couple with k·L/(s+offset). The cut-off is
  the kit's `sidehalo`, 8 µm. The denominator is kept at least s/2. The coefficient is counted **in full** per
  facing pair, which is the convention of the magic installed here (8.3.629). klayout-pex and magic ≥ 8.3.679
  count half of it. A 2-D field solve (notes/peer-extraction.md) lies between the two.
* **N-wells:** area and fringe over an n-well go to the well's net, with the same coefficient.
* **Diffusion:** diffusion outside the gates (S/D, taps) belongs to the net of its contacts. It is the lowest
  level of the overlap walk, with the kit's `alldifflvnonfet` overlap coefficients. Its own junction capacitance
  belongs to the device models (AS/AD/PS/PD).
* **Placement:** every capacitance is placed on the mesh cells where it occurs. It is then moved onto the
  external nodes with the mesh's own voltage-division weights. Caps to substrate are spread over the nodes
  that carry at least 2 % of the cap. Each coupling piece goes whole to the single node that carries most of
  it on either side. Spreading couplings over every node pair made an op of the extracted amp take minutes.
* Nodes never get a negative C to substrate: residues of the shielding corrections are clipped and reported
  as warnings. Caps below 0.1 aF are dropped, and their sum is written in the netlist.

## Limits (known, not hidden)
* Sideoverlap (edge-to-lower-layer fringe) is not modelled: every edge's fringe goes to what lies under its
  midpoint (substrate or well).
* The substrate and the wells are not resistive. Each tap is its own node, and the caps "to substrate" all go to
  one tap node of `VSS`.
* Poly-resistor heads and their contacts appear as wiring R. The rppd model may already count part of that as
  end resistance.
* Devices that the LVS deck combined are split back into their parts, each at its own place with its own
  terminals. This covers MOS fingers (W, AS, AD, PS and PD shared equally) and parallel diodes and cmims (m).
  Other combinations, such as series rppd chains, stay one device, with a warning. Where two fingers share a
  diffusion, each finger gets the shared contacts' resistance on its own.
* rppd lines carry `postsim=1`. The kit model then leaves out the head/contact resistance and head capacitance
  that this extraction draws as wiring.
* The mesh of a polygon gets grid lines at each of its cuts only when it holds at most 32 of them. A larger
  array (a cmim's Vmim field) only bounds its area, and each cut then joins the cell under its centre. The
  spreading resistance inside via arrays is therefore approximate.
* Against klayout-pex and magic (extraction-peer.md), R, area C and fringe C of the simple structures agree
  within a few per cent. On the esd and mux blocks each named net's total C is within about 11 % of magic's. It
  is about 45 % above kpex's, which is mostly kpex's half sidewall coefficient. The split differs: metal over
  an n-well couples to the well's net (VDD) here, where the peers count it to substrate. On the inverter cell our C to the n-well net (VDD) is higher than in both peers
  (the IN–VDD row). The likely cause, not verified: we give each edge over a well the full perimeter coefficient
  to the well, while magic splits an edge's fringe between the conductors actually beside and below it
  (sideoverlap).
* The extracted netlist has the devices as laid out, flat. Names are `X<path>_<letter><name>[_f<k>]`, where k is
  the finger or part. Their parameters are the layout's, which LVS held equal to the schematic's.
