# whittle-pads

A generator of **output channels for off-chip capacitive transducers** on the IHP SG13G2 open PDK
(1.2 V CMOS). A YAML variant record (load class, mux inputs, ESD class) goes in; out come the
SPICE netlists, xschem schematic and symbol, ngspice benches and their results, GDS, LEF,
Verilog-A model and a datasheet of measured numbers, for each block: `amp` (gain-boosted two-stage
amplifier with load-insensitive compensation, after Yu, Yang and Chung, *Sensors* 18(2):393, 2018),
`mux` (2, 4 or 8 inputs), `esd` (pad-side diode cell) and `channel`.

## Two commands

```
make          # builds every variant in variants/ into build/<variant>/
make test     # runs the tests (what CI runs through .ci/run); ends by printing the unmet list
```

Two more read the project's status: `make unmet` prints the unmet list (`UNMET.yaml`) against
`build/` (after `make`), and `make release-check` applies the release rule. **No release is cut while
`make release-check` fails**: it exits non-zero while the list holds any entry without an analysis note
(`docs/unmet.md`) and three recorded attempts with their numbers, and while any part of the brief is
not built.

Both install what they need first: a venv `.venv` on python3.11 with the packages pinned in
`requirements.txt` (klayout from PyPI, pyyaml, numpy, scipy, matplotlib, pytest, pytest-xdist). The EDA
tools (ngspice 45, KLayout 0.30.8, xschem, magic, openvaf) and the kit at `$PDK_ROOT/ihp-sg13g2`
are taken from the machine; the Makefile checks they are there. The Makefile exports
`PDK=ihp-sg13g2` (the machines' ambient `PDK=sky130A` makes xschem and ngspice fail quietly) and
defaults `PDK_ROOT=/opt/pdk`.

## Per-variant targets

`make VARIANT=variants/NAME.yaml <target>`, each usable alone:

| target | what it does | output in `build/<variant>/` |
|---|---|---|
| `sizing` | hand analysis as code: our amplifier's parameters beside the paper's Table 3 through the same equations (14)-(22); the amplifier's **parasitic budget** (what its layout may add: ground C per net, coupling per pair of nets, the forbidden pairs, the nets walled off by rails); mux and ESD sizing | `sizing.json` |
| `netlist` | LVS netlist, ngspice subcircuit, xschem schematic and symbol per block; xschem's own LVS netlist compared device by device | `<block>.spice`, `<block>_sim.spice`, `<block>.sch`, `<block>.sym`, `<block>.svg`, `<block>_schematic.png` |
| `sim` | every bench of every block as parallel ngspice processes: amp, mux and ESD at every corner of the spec table (the amp's offset over the 30-run fixed-seed Monte Carlo), the amp again on its **annotated view** at every corner (the schematic with the drawn junction geometry of every device and the whole parasitic budget at its maximum: `view: annotated`), the channel's step at typ and the two extremes (`FULL=1`: denser CL and frequency sweeps, the 7-point Cf grid, the channel at every corner); the checker writes the spec rows | `amp_bench/`, `amp_bench_annotated/`, `amp_annotated.spice`, `mux_bench/`, `esd_bench/`, `signoff.json` |
| `gds` | layouts drawn by our own klayout.db code | `<block>.gds`, `<block>_layout.png` |
| `drc` | the kit's full DRC deck (density and fill aside) | `drc_<block>/`, counts in `signoff.json` |
| `lvs` | the kit's LVS deck, deep mode, pins and sizes; the log is read (the kit script exits 0 on a mismatch) | `lvs_<block>/`, result in `signoff.json` |
| `pex` | our own R and C extraction of every net, then the benches again on the extracted netlist (mux and ESD at typ and the two extremes, amp and channel at typ; `FULL=1`: every corner) | `<block>_extracted.spice`, `view: extracted` rows |
| `lef` | LEF abstract of each block | `<block>.lef` |
| `va` | Verilog-A models compiled by OpenVAF (`--target_cpu generic`) | `<block>.va`, `.osdi` |
| `signoff` | prints every spec row, its limits, value and margin; non-zero if any fails or is absent | `signoff.json` |
| `datasheet` | the datasheet from `signoff.json` and the bench outputs | `datasheet.md`, `figures/` |
| `guard_rule` | our rule script: every ESD diode stripe inside a closed guard ring of the right type tied to its rail | `guard_ring` in `signoff.json` |
| `validate` (`python -m whittle validate FILE`) | checks a variant record only | - |

A target whose part is not built yet says so and exits non-zero. A bad variant record stops every
target with exit code 2 and a message naming the file, the field and the allowed values; nothing
is written into `build/`.

## Variant records

```yaml
name: lowcap_mux4          # lower-case, [a-z0-9_]
load:
  class: 0.1-1nF           # 0.1-1nF or 1-10nF
  cl_min_nF: 0.1           # must equal the class ends
  cl_max_nF: 1.0
mux_inputs: 4              # 2, 4 or 8
esd_class: light           # light (10 mA, <= 0.5 pF) or standard (20 mA, <= 1 pF)
supply: {min_V: 1.08, max_V: 1.32}
```

Shipped: `variants/lowcap_mux4.yaml` (0.1-1 nF, 4 inputs, light ESD) and
`variants/highcap_mux8.yaml` (1-10 nF, 8 inputs, standard ESD).

## Where things are

| folder | concern |
|---|---|
| `whittle/spec/` | the specification table `spec_table.yaml` (single source of every limit) and variant records |
| `whittle/sizing/` | hand analysis as code; `equations.py` holds the paper's equations, `paper.py` its Table 3, `budget.py` the amplifier's parasitic budget |
| `whittle/devices/` | gm/Id and intrinsic-gain tables of the kit's devices, measured by ngspice, cached in `build/devices/` |
| `whittle/netlist/` | one `Circuit` description per block; LVS/ngspice netlists and xschem views from it |
| `benches/` | ngspice control scripts (templates with `{{name}}` placeholders) |
| `whittle/benches/` | runs the benches per corner in parallel and measures |
| `whittle/layout/` | layout primitives in klayout.db |
| `whittle/blocks/` | block layouts (placement and routing) |
| `whittle/signoff/` | DRC and LVS wrappers, the checker, `signoff.json` |
| `whittle/extract/` | our R and C extraction |
| `whittle/views/` | LEF, Verilog-A, datasheet |
| `tests/cases/` | inputs we wrote for the tests; `tests/fixtures/` files from elsewhere |
| `docs/` | hand analysis, generated tables, notes |

## Views and where they come from

- LEF: our own writer on klayout.db (`whittle/views/lef.py`), read back with KLayout's LEF reader and
  compared with the GDS pins (not magic).
- Schematics: generated `.sch`/`.sym` using the kit's xschem symbols; xschem's own LVS netlist is
  compared with ours device by device on every `make netlist`.
- Verilog-A: fitted to this variant's measured loop gain and steps, compiled by OpenVAF with
  `--target_cpu generic`, compared with the transistor netlist on the same benches (`docs/views.md`).
- Annotated view (`whittle/netlist/annotated.py`): the amplifier's schematic with every MOS device's junction
  geometry as drawn (as/ad/ps/pd measured on the layout's own primitives: fingers, dogbones, serpentines) and
  the parasitic budget of `whittle/sizing/budget.py` at its maximum. The design is held to its rows on this
  view at every corner before any layout exists; the layout is then held to the budget.
- Extraction: our own R and C (`whittle/extract/`, `docs/extraction.md`), coefficients read from the
  kit's ITF, magic extract tech and tech LEF at run time.

## Status (measured by this tree's benches; the datasheet has every corner)

Clean: every block of both variants (amp, mux 4:1 and 8:1, ESD light and standard, channel) has
0 errors on the kit's full DRC deck (density aside) and matches in LVS; the ESD guard rings pass
the rule script; amp area 2982 / 2978 um2 (limit 3000), ESD 980 / 1477 um2, channel 7858 / 9894 um2.
Mux and ESD rows pass at every one of the 11 corners in the schematic and at typ and the two extremes
after extraction (ESD clamp at 10 mA, extracted, ss_lv_cold: 0.80 V light / 0.71 V standard, limit 1 V).
**The amplifier's schematic view holds every row at every corner in both classes** (issue 13: a cascoded
bias core, an Rf replica that tracks, per-class retune; `docs/amp-budget.md`): light / heavy class, worst
over the 11 corners, PM 53.2 / 50.4 deg (typ 62.8 / 60.01), UGB(1 nF) 0.216 / 0.378 MHz, 1 % settling
17.6 / 19.9 us, CMRR 81.8 / 80.1 dB, current 7.64 / 6.64 uA, offset 3.01 / 3.44 mV (3 sigma, 30 runs),
comp caps 0.496 / 0.498 pF. Some margins are thin (heavy class: PM at typ, CMRR, settling at ss_lv_cold).

The amplifier also runs on its **annotated view** at every corner: the schematic with the drawn junction
geometry and the whole parasitic budget (`whittle/sizing/budget.py`, printed by `make sizing`) at its
maximum, i.e. the design held to what its layout may add before any layout exists.

**Not yet met**: the one list is `UNMET.yaml` (analysis in `docs/unmet.md`), one entry per variant,
block, row, view and corner, each with its value, limit, margin, reason and attempts; `make test` prints
it at its end and fails unless it is exact. From the build of this tree (schematic and annotated at every
corner, extracted at typ):

| variant | row | view | corner | value | limit |
|---|---|---|---|---|---|
| lowcap_mux4 | phase_margin | annotated | all 11 | 4.3 (fs_hv_cold) .. 39.1 deg (sf_lv_hot), typ 18.5, all at 100 pF | >= 60 typ, >= 50 |
| lowcap_mux4 | phase_margin | extracted | typ | 10.2 deg (at 100 pF) | >= 60 |
| highcap_mux8 | phase_margin | annotated | typ / ff_hv_hot | 57.05 (at 10 nF) / 49.97 deg (at 3.16 nF) | >= 60 / >= 50 |
| highcap_mux8 | phase_margin | extracted | typ | no valid PM: the loop gain has right-half-plane poles | >= 60 |

The channel's `supply` row fails at each of those corners too (it holds only where every other row
holds). Not built yet, each an entry of the list: the sg13_hv 3.3 V channel, trimmable Rf codes, the
tile of four channels with a shared bias, and that tile's DRC with density and fill.

What the annotated view shows (`docs/amp-budget.md`): the booster's Cf/Rf island (G1 and F tied by Cf
above the booster zero, floating on Rf) is a gyrator inductance at node A whose complex poles the budget's
capacitance on G1 and F pulls onto the light class's 100 pF crossover; Rf then trades the 100 pF end against
the 1 nF end. The present layout (one shared routing channel) does not meet the budget either, which is
what the extracted entries show; the analog floorplan drawn to the budget is issue 14.

## Time per stage

`make test` from a clean clone of this tree through `.ci/run` with an empty `HOME`, pinned to 2 cores
(`taskset -c 0,1`, so `nproc` = 2) on the session machine: **40 min 24 s** in all (288 tests; 39 min 57 s in
pytest), inside the 60-minute product limit (the tree before issue 13 took 34 min 56 s: the amp's annotated
view at all 11 corners adds ~4 min of sim per variant). Both end-to-end builds (`tests/test_e2e.py`, one per
variant) start when the run begins and share the two cores with each other and with the unit tests:

| stage (one variant, 2 cores shared) | lowcap_mux4 | highcap_mux8 |
|---|---|---|
| sizing + netlist + xschem views | 14 s | 15 s |
| sim (amp on the schematic and the annotated view, mux and ESD benches at 11 corners with the 30-run Monte Carlo; channel at typ + 2 extremes) | 733 s (amp schematic 424, annotated 241) | 874 s (478, 265) |
| gds (4 blocks) | 31 s | 43 s |
| drc (4 blocks in parallel, full deck) | 112 s | 114 s |
| lvs (4 blocks) | 17 s | 26 s |
| **pex** (extraction + post-layout benches: mux and ESD at 3 corners, the extracted amp's loop gain, DC and step and the flat extracted channel's step into 1 nF at typ) | 616 s | **930 s: the slowest stage** |
| lef, va, signoff, datasheet | 115 s | 62 s |
| whole build | 1638 s | 2064 s |

What keeps it inside the limit: the extractor's sparse reduction, the extracted amp's short-form loop
gain over the class's own CL range, the amp tests reading the end-to-end build's benches instead of
running them again, and the builds starting at once instead of one after the other.
