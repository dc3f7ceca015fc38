# The unmet list: analysis behind each entry

`UNMET.yaml` (repository root) lists every spec cell the design does not meet yet, one entry per
(variant, block, row, view, corner), and every part of the brief that is not built yet. `make test`
prints it at its end with the value this run measured beside the listed one, and fails on a failing
cell that is not listed, on a listed cell that passes, and on a listed value more than 1 % of the limit
away from this run's measurement (`whittle.signoff.unmet`). `make unmet` prints it against `build/`;
`make release-check` applies the release rule (below).

Each entry points here for its analysis and carries its attempts (what was tried, with the numbers it
gave). The attempts' numbers were measured in this repository's tree at the session named; the
figures in the list itself are this tree's.

## Release rule

No release is cut while `make release-check` fails. It fails while the list holds any entry that
does not stand: an entry stands only with an analysis note here and at least three recorded attempts,
each with its numbers; a `supply` entry (derived: the supply row fails wherever another row fails at
that corner) stands when the entries it derives from stand; an unbuilt part never stands. Standing
entries stay printed with their best figure.

## Phase margin at the fast corners

Schematic, both classes: ff_hv_hot (light class, at 1 nF), ff_hv_hot, ff_hv_cold and fs_hv_cold (heavy
class). Two effects meet at the fast corners:

- The booster zero zg = 1/(2 pi Rf Cf) drifts against the output pole p1 = gmB/(2 pi CL): Rf is set by a
  replica whose device sees Vds = Vgs while the floating Rf device sees Vds = 0, and DIBL differs, so
  Rf x I_rep / Vt runs 3.3 at ff_hv_hot .. 5.8 at ss_lv_cold (`docs/amp-search.md`).
- The loop gain spreads 2.3x over the corners (gm2 ro2 of the short NMOS M2 at low Vds 13.6 .. 22.5;
  gma Rf 1.4 .. 2.7), so a crossover placed for the slow corners is too high at the fast ones.

The two ends of each class pull the zero in opposite directions; the corner search balanced them and
is short by 1.2 deg (light) and 2-3 deg (heavy). The knobs that lift the fast corners (less GAMMA, a
larger Cf) cost the light class's slow-corner UGB or break the 0.5 pF comp-cap row (a heavy-class sizing
that passed all 11 corners this way needed Cf = 0.70 pF). What is left is structural: a replica that
tracks the floating device (equal Vds), or a second-stage gain set by a ratio rather than by gm ro.

## UGB at 1 nF, light class, slow corners

Schematic, light class: ss_lv_cold, ss_lv_hot, sf_lv_hot. The same loop-gain spread as above: the slow
low-supply corners have the least gm2 ro2 and gma Rf. Raising the crossover at those corners pushes the
100 pF crossover (about 2 MHz) into the parasitic poles at 3-5 MHz and costs the fast corners' phase
margin (GAMMA 2.06 / 2.2 / 2.4: ff_hv_cold 52.3 / 45.3 / 42.0 deg); the bias already draws 7.62 uA of the
8 uA at ff_hv_hot, so more current is not free. Needed: a bias whose current spreads less over the
corners (more current at the slow corners within 8 uA at the fast-hot one).

## Settling at ss_lv_cold

Schematic, both classes, 0.1 V step into 1 nF, falling edge worse (light class: rise 20.6 us as well).
The closed loop keeps a pole-zero doublet at the booster zero (about 10 kHz at ss_lv_cold, where Rf is
largest): after the edge a ~4 mV tail decays with a ~15 us time constant, and 1 % of the step is 1 mV.
The clamp at node A and the gmb current limit do not move it; larger class-B devices fixed the rising
edge (ss_lv_cold 27.8 -> 13.3 us) but not the tail. Needed: the booster zero higher at ss_lv_cold (less
Rf spread: the same replica fix as the phase-margin entry) so the doublet's time constant shrinks.

## Extracted light-class phase margin

Extracted, light class, typ, worst at 100 pF. Routed coupling between the loops' high-impedance nets:
`python -m whittle.extract.sensitivity` on this layout reads 44.0 deg as extracted, 66.4 deg with every
coupling capacitor removed and 59.8 deg with only the 0.74 fF BH-F Metal2 pair removed. The layout
routes every net through one shared channel of parallel tracks, so output-stage nets run beside the
booster's and node A's. With a near-ideal analog layout annotated on the shipped schematic the light
class still reads 54.5 deg at 100 pF (`../shared/notes/amp-post-layout-facts.md`): the schematic needs
margin of its own (issue 13) and the layout an analog floorplan with a parasitic budget (issue 14).

## Extracted heavy-class instability

Extracted, heavy class, typ: the loop gain's phase rises by 249-313 deg over the band (right-half-plane
poles of an internal loop: no phase margin exists), and the 0.1 V step into 1 nF rings in a ~25 mVpp,
~17 us limit cycle, so settling is not reached within the 40 us window. The couplings from the output
stage (BH, MID) into the booster cascode's source `an` (2.6 fF each) close a positive loop with the
amplifier's gain in it; with only the couplings into `an`/`ap` removed the phase rise falls to 110 deg and
the PM reads 63.6 / 60.7 / 55.5 deg at 1 / 3.16 / 10 nF. Needed: each composite-cascode pair drawn as one
shared-diffusion stack so `an`/`ap` never leave the device, the output stage at the far end of the block,
and VSS/VDD shields between high-impedance nets (issue 14).

## The supply row

`supply` (channel block) holds the supply range over which every other row holds: at each corner it
fails when any other row fails there. Its entries are derived and stand or fall with those rows.

## Unbuilt parts

The brief's next release: an sg13_hv 3.3 V channel variant, trimmable Rf codes, and a tile of four
channels with a shared bias whose DRC runs with density and fill (the only place the brief allows those
rules). None is built; each is an entry of its own until it is built and meets the table.
