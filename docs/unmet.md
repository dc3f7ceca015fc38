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

## The schematic view (resolved in issue 13)

The schematic view now holds every amp row at every corner in both classes (`docs/amp-budget.md`): the
earlier entries (phase margin at the fast corners, UGB at 1 nF at the light class's slow corners, 1 %
settling at ss_lv_cold) were closed by the cascoded bias core (less current spread over the corners), an
Rf replica that tracks (a long replica in the light class, the replica leak MRLK in both) and a per-class
retune. Their margins are thin in places (heavy class: PM 60.01 deg at typ, CMRR 80.12 dB at ss_lv_cold and
ff_hv_hot, settling 19.9 us at ss_lv_cold).

## Annotated view: light-class phase margin at 100 pF

Annotated view (the schematic with the drawn junctions and the parasitic budget at its maximum), light
class, every corner, worst at 100 pF (4.5 deg at fs_hv_cold .. 39.5 deg at sf_lv_hot; typ 18.7). The
booster's Miller loop G1 -> MB_T -> A -> Rf -> F -> Cf -> G1 forms an island (G1 and F tied by Cf above the
booster zero, floating on Rf): seen from node A a gyrator inductance Rf C_GF / gmb beside C_A, whose
complex pole pair the budget's 13 fF of ground on G1 and F (and its couplings) pulls from ~4.6 MHz down onto
the 2-4 MHz crossover at 100 pF. With Cf capped by the comp-cap row and C_GF fixed by the budget, Rf trades
the 100 pF end (Rf C_GF) against the 1 nF end (the booster zero 1/(Rf Cf)) about degree for degree; the
UGB's 2x spread over the corners puts the fast cold corners' 100 pF crossover highest. Diagnosis, model
and the attempts with their numbers: `docs/amp-budget.md`; the poles with and without the budget:
`docs/hand-analysis.md` (last section).

## Annotated view: heavy-class phase margin at typ and ff_hv_hot

Annotated view, heavy class: typ 57.05 deg at 10 nF (limit 60), ff_hv_hot 49.95 deg (limit 50); every other
annotated row passes. The cold corners at 1 nF and typ at 10 nF pull on the same phase: the booster's flat
stretch between its zero 1/(Rf Cf) and the island's pole 1/(Rf C_island) spans only Cf / C_island ~ 10 under
the budget, while the 10x load range with margin needs more; the knob that moved it (N_RX) trades one end
for the other. Attempts with their numbers: `docs/amp-budget.md`.

## Extracted light-class phase margin

Extracted, light class, typ, worst at 100 pF: 10.2 deg in this tree (44.0 deg with the design before issue
13). The layout is still the row-and-channel plan of the earlier sessions, which routes every net through one
shared channel of parallel tracks (output-stage nets beside the booster's and node A's) and does not meet the
parasitic budget of `whittle/sizing/budget.py`: on the annotated view (the budget at its maximum) the same
design reads 18.5 deg, and the light class's phase margin at 100 pF hangs on the capacitance at G1 and F
(`docs/amp-budget.md`). Before issue 13 the sensitivity tool read 44.0 deg as extracted, 66.4 deg with every
coupling capacitor removed and 59.8 deg with only the 0.74 fF BH-F Metal2 pair removed. Needed: the analog
floorplan drawn to the budget (issue 14) and a design that holds the annotated view (the entries above).

## Extracted heavy-class instability

Extracted, heavy class, typ: the loop gain's phase rises by more than 160 deg over the band at every CL of
the class (right-half-plane poles of an internal loop: no phase margin exists). In this tree the 0.1 V step
into 1 nF settles (8.4 us); before issue 13 it rang in a ~25 mVpp, ~17 us limit cycle. The couplings from
the output stage (BH, MID) into the booster cascode's source `an` (2.6 fF each on the earlier layout) close a
positive loop with the amplifier's gain in it; with only the couplings into `an`/`ap` removed the phase rise
fell to 110 deg and the PM read 63.6 / 60.7 / 55.5 deg at 1 / 3.16 / 10 nF. The budget forbids those
couplings (0.05 fF); the layout does not meet it yet. Needed: each composite-cascode pair drawn as one
shared-diffusion stack so `an`/`ap` never leave the device, the output stage at the far end of the block,
and VSS/VDD shields between high-impedance nets (issue 14).

## The supply row

`supply` (channel block) holds the supply range over which every other row holds: at each corner it
fails when any other row fails there. Its entries are derived and stand or fall with those rows.

## Unbuilt parts

The brief's next release: an sg13_hv 3.3 V channel variant, trimmable Rf codes, and a tile of four
channels with a shared bias whose DRC runs with density and fill (the only place the brief allows those
rules). None is built; each is an entry of its own until it is built and meets the table.
