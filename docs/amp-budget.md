# The amplifier's parasitic budget and the annotated view (issue 13)

A design with no margin before layout cannot survive any layout. This issue gave the amplifier a
**parasitic budget** (what its layout may add), an **annotated view** that holds the design to it at
every spec corner before any layout exists, and changed the design against both.

## The budget (`whittle/sizing/budget.py`, printed by `make sizing`, in `sizing.json`)

Every routed net of the amplifier has a ground allowance (to the rails, substrate and wells) and every
pair of routed nets a coupling allowance. Inner nodes of series stacks drawn as one device (`mrfd_s3`,
`rx4`, `su2`) have no wire and carry only their drawn diffusion. Nets are grouped:

| group | nets | why it is a group |
|---|---|---|
| island | G1, F | the booster's Miller loop: above the booster zero Cf ties G1 to F and the pair floats on Rf |
| cluster | X, G1, F, A, DA, VGRF, an, ap | the high-impedance loop nets |
| input | INP, INN, n1p, n1n, t1, ta, DM, la1, la2, b1, bs | the pairs, their loads and tails |
| output | BH, BL, MID, OUT | the class-B drive and the output |
| bias | pb, nb, VRA, tv, DV, rs, S, ncg, nc | bias and replica nets: not AC ground, so no shield |

Pair allowances, first match wins (fF): island-output 0.01, island-bias 0.02, island-input 0.05,
output-cluster 0.05 and output-input 0.05 (the issue's forbidden pairs), cluster-cluster 0.3,
cluster-input 0.1, cluster-bias 0.05, output-output 2.0, output-bias 0.05 (pb-BH at M2S 0.5),
input-input 0.5, input-bias 0.3, bias-bias 0.5, INP-INN 6.0, any other pair 0.05. The ground
allowances run from 2 fF (inner nodes of shared-diffusion stacks) to 25 fF (OUT); `make sizing` prints
each with the sentence saying how a compact floorplan meets it. About 300 fF in all per class.

How the numbers were set, from measured facts (`../shared/notes/amp-post-layout-facts.md` and this
issue's measurements): capacitance to a rail is cheap (the ground allowances alone cost the shipped
light class 4.5 deg at 100 pF), so those are about 1.5x what magic extracted on the shipped layout;
couplings inside the X / G1 / F / A cluster cost degrees each, so 0.3 fF (the near-ideal layout of the
facts note); the output stage swings ~20x node A in anti-phase, so its couplings into the cluster are
forbidden (0.05 fF), and into the island G1/F, where a few aF are the booster's own feedback current,
0.01 fF: G1 and F sit in a VSS/VDD-walled pocket beside Cf, at least 10 um and two rails from the output
column. A first version allowed 1 fF between the output stage and the bias lines and 0.2 fF from the
bias lines to the cluster; the shipped light class then read -8 deg at typ (a 1 fF B-nb pair alone gave
5 deg): nb modulates every NMOS tail and the sink at node A, so the bias lines now keep to the rows'
outer edges (0.05 fF).

## The annotated view (`whittle/netlist/annotated.py`; `make sim`, `view: annotated`)

The schematic netlist with (1) every MOS device's junction geometry as drawn: each device is drawn with
the layout's own primitive (the call the block layout makes) and its source/drain diffusion pieces are
measured with klayout.db (plain fingers give exactly the kit model's own default, z1 = 0.34 / z2 = 0.38 um;
dogbones and serpentines differ: the Rx chain's inner node is 0.146 um2 against the model's 0.051), and
(2) every ground and pair allowance of the budget at its maximum. It runs every amp bench (loop gain over
the class's CL range, DC gain and CMRR, both edges of the 0.1 V step into 1 nF, supply current and the
supply ramp, the 30-run Monte Carlo) at all 11 corners of the spec table, beside the schematic view.

## What the budget showed (diagnosis)

The booster's Miller loop G1 -> MB_T -> A -> Rf -> F -> Cf -> G1 is the fragile part. Above the booster
zero Cf ties G1 to F and the pair floats on Rf (5.3 MOhm at typ, light class): seen from node A the loop
is a gyrator inductance L = Rf C_GF / gmb beside C_A, f0 = sqrt(gmb / (Rf C_GF C_A)) / 2 pi,
Q = sqrt(gmb Rf C_GF / C_A). Light class, typ, 100 pF (Tian probes on single device terminals with the
main loop opened by an L/C, and an AAA fit of the loop gain): plain schematic f0 4.6 MHz, Q 1.07;
annotated (first budget) 2.55 MHz, Q 1.82, just above the 1.8 MHz crossover: node A's response rises
+10 dB at 2.5 MHz and the phase margin falls off a cliff. Only this loop has gain at MHz (the Rm loop
< -43 dB, the followers < -83 dB, M2's Miller loop < -66 dB). The G1 and F allowances move the pair
0.32 MHz per 5 fF each, A 0.12, X 0.07, every other net < 0.04; couplings from BH/BL/MID into G1 or F
push it toward the right half plane (+0.13 MHz per 0.3 fF pair). The hand analysis
(`docs/hand-analysis.md`, last section) carries the model with the budgeted capacitances.

Since Cf <= 0.5 pF (comp-cap row) and the budget fixes C_GF, Rf cannot both set the booster zero
1/(Rf Cf) on the output pole and keep Rf C_GF short: for Q <= 0.7 at f0 >= 6 MHz, Rf <= 0.6 MOhm, i.e.
a booster zero near 0.7 MHz. Every damping of the island (a G1-A cap, an R-C or a high-pass conductance
at A) trades the 100 pF end against the 1 nF end.

## The design (this tree)

Kept topology (the brief's: composite-cascode stages, AC-coupled first stage through Cm, Rm by a
feedback loop, Miller Cf with a floating MOS Rf, class-B output). Changes:

- **Bias core cascode** (both classes): the degenerated MNB2 sat at Vds ~0.8 V while MNB1 sat at Vgs;
  its DIBL added ~40 % to the PTAT current and made it follow VDD and the NMOS corner. MNC2 (gate ncg, a
  diode MNC1 on MNB1) holds MNB2's drain at nb; N_BETA 1.85 -> 1.13 restores the current. Supply-current
  spread over the 11 corners: light x2.79 -> x2.19, heavy x2.85 -> x2.28.
- **Rf tracking**: a long Rf replica in the light class (L_RF 0.885 -> 4 um: Rf*I_rep/Vt spread x1.57 ->
  x1.31) and in both classes a replica leak MRLK, an off NMOS from VGRF whose subthreshold current lowers
  the replica current exactly where the replica diode under-reads Rf (Vgs = Vds < 3 Vt at ff and hot):
  Rf +28 % at ff_hv_hot, 0 at cold. The load where the booster zero meets the output pole spreads
  x1.24 (light, was x1.67) and x1.44 (heavy, was x1.65) over the corners.
- **Heavy class under the budget**: Cm 0.10 -> 0.125 pF (less swing at X per unit of gm1 current: X's
  0.3 fF couplings into the island sustained a 3.1 us power-up limit cycle), a 4 fF cmim Cc from G1 to A
  (damps the island: the 2.3 MHz oscillation a large step started at the cold corners), W_LSN / W_LSP
  11 / 27 um (node B's pole), W_RLK 1.3 um, GMB_BALANCE 1.086 (CMRR null centred: 80.12 dB at both
  ss_lv_cold and ff_hv_hot). Comp caps 0.498 pF.
- **Light class**: OUT_RATIO 1.0, W_LSP 18 um (the falling edge's slew at ss_lv_cold), ZG_SCALE 1.6.
- **Layout**: the bias cascode's devices are short (L_CASC 0.5 um) and placed with the bias devices,
  the replica leak beside the Rf replica: 2982 / 2977 um2 (light / heavy).

Results (schematic view: every amp row passes at every corner in both classes; the annotated view: the
rows below fail, every other row passes):

| class | view | phase margin, worst | UGB(1 nF) min | settling max | CMRR min | current max |
|---|---|---|---|---|---|---|
| light | schematic | 53.2 deg (ff_hv_hot), typ 62.8 | 0.216 MHz | 17.6 us | 81.8 dB | 7.64 uA |
| light | annotated | **4.5** (fs_hv_cold) .. 39.5 deg, typ **18.7**, all at 100 pF | 0.209 MHz | 19.3 us | 81.8 dB | 7.65 uA |
| heavy | schematic | 50.5 deg (fs_hv_cold), typ 60.01 | 0.386 MHz | 19.9 us | 80.12 dB | 6.64 uA |
| heavy | annotated | typ **57.05**, ff_hv_hot **49.95**, others >= 51.1 | 0.294 MHz | 18.9 us | 80.12 dB | 6.64 uA |

## Attempts (each measured in a copy of this tree; light = lowcap_mux4, heavy = highcap_mux8)

Light class, phase margin under the budget (topology kept):

1. A cap across Rf (A-F), 5 / 10 / 20 / 40 fF (lead across the Rf C_GF lag), first budget: PM at 100 pF /
   1 nF, typ, 10.5 / 53.5, 25.5 / 51.1, 43.9 / 46.2, 57.8 / 36.8 deg: the branch pole 1/(Rf C) lands on
   the 1 nF crossover.
2. A G1-A cmim Cc with a 10-knob search (about 90 candidates), first budget: plateau at typ 47 deg,
   ff_hv_hot 39 deg (Cc 20 fF: typ 47.2, ff_hv_cold 28.3, fs_hv_cold 33.1 deg; plain 53.2 / 43.0 / 47.6).
3. Rf moved to the G1 side (Cf from A to F, Rf from F to G1), ideal Rf then a PMOS Rf whose replica is
   referenced to a copy of the booster load diode: +22 deg at 100 pF on the annotated view (-14 -> 7.7),
   with Cc 20 fF 50.6 / 49.5 deg (100 pF / 1 nF); with full-size followers it ended worse than the shipped
   order (plain typ 50.3 deg).
4. A smaller Rf (ZG_SCALE 2-4) with Cc 5 fF and GAMMA 2.15 (this budget): worst annotated PM -1.2 -> 31.9
   deg, typ 11.2 -> 47.4 deg, but the plain schematic then fails PM (min 42.2 deg, ff_hv_hot / ff_hv_cold).
5. Half-size class-B followers: +5-10 deg at 100 pF, but 1 % settling at ss_lv_cold 36.8 us (the
   followers cannot slew 1 nF at 1.08 V).
6. A 30-step search over ZG_SCALE, GAMMA, CC, I_B, I1 and the follower size (shipped order, this budget):
   plateau at 36-37 deg worst-corner PM.
7. Outside the brief's topology, for reference: the first stage's current also mirrored (DC-coupled) into
   node A beside Cm, Rf ~1 MOhm, clamp removed: PM >= 55.2 deg annotated and >= 65.9 plain at every corner,
   but UGB(1 nF) 0.149-0.176 MHz at the five 1.08 V corners and settling 29.0 us at ss_lv_cold; with Rf and
   Cm removed altogether the light end reached 60 deg at 100 pF and lost the 1 nF end (-26 deg, a notch
   from X's Rx corner). Not shipped: the brief fixes the topology.

Heavy class, under the budget:

1. A G1-A cmim Cc 3 / 5 / 8 / 15 / 40 fF (first budget): fs_hv_cold 36.8 / 41.0 / 46.6 / 40.8 / 15.5 deg,
   typ 56.9 / 56.0 / 54.7 / 49.0 / 31.4 deg: the branch pole 1/(Rf Cc) costs the 10 nF end.
2. Cc 8 fF with I1 1.2 uA and the class-B devices at 0.33-0.5 of their size (node B's pole): the cold
   corners pass, typ 54.0-54.7 and ff_hv_hot 41.1-42.4 deg stay short.
3. The replica leak (Rf up at the hot fast corners) with ZG_SCALE 10: ff_hv_hot 46.1 -> 52.6 deg on the
   schematic; under the budget typ 57.6, ff_hv_hot 49.2, and the 0.1 V step never settled at ff_hv_cold,
   fs_hv_cold and sf_hv_cold (a 20-38 mVpp oscillation at 2.3 MHz), with a 58.6 uA power-up limit cycle at
   ff_hv_cold.
4. Cm 0.125 pF + Cc 4 fF + W_LSN / W_LSP 11 / 27 um + W_RLK 1.3 um (this tree): both limit cycles gone, PM
   typ 57.05 and ff_hv_hot 49.95 deg annotated, every plain row passing.
5. Variant with N_RX 30, I1 1.4 uA, GAMMA 2.2 and narrower devices on G1/F: annotated PM >= 51.6 at every
   corner with typ 60.06, but CMRR fails at 5 corners (down to 71.7 dB) and plain PM at 1 nF 44.7-47.8 deg
   at three hv_cold corners.
6. The booster tail MAT as a 3-unit series stack (layout area 3034 -> 2800 um2): CMRR 72.4 dB at
   ss_lv_cold and plain PM typ 57.3 deg (the stack moves the tail's corner tracking); not kept.
7. Outside the brief's topology, for reference: the main stage folded into A through a PMOS common gate
   (no Cm, no Rx) and the booster a plain Miller integrator (no Rf): PM >= 50.4 deg annotated at every
   corner, only settling at ss_lv_cold / ss_lv_hot (23.9 / 21.0 us) short. Not shipped.

Bias and Rf (both classes, schematic): the long replica alone (L 10 um) lost slow-corner UGB
(0.198 -> 0.170 MHz at ss_lv_cold); three parallel replica units and a series-stacked MRF (a 20 us
relaxation oscillation after the rising step at ss_lv_cold) were worse; 50 fF decoupling caps on nb / ncg /
pb did not help (and AC-grounding pb made the light class worse: BH -> Cgd(M2S) -> pb -> M2S -> BH is a
helpful loop).

## What limits

Light class: the UGB at 1 nF spreads ~2x over the corners (stage 2's gm2 ro2 goes as 1/T in weak
inversion, the output current with the PTAT bias), so meeting 0.2 MHz at the slow hot corners puts the
100 pF crossover at 3-4 MHz at the fast cold ones, where the island and node B's pole (~150 fF x 0.5 MOhm)
sit. With the island's capacitance fixed by the budget, Rf trades the 100 pF end (Rf C_GF) against the
1 nF end (the booster zero 1/(Rf Cf), Cf capped by the comp-cap row) about degree for degree. What would
move it: a structural way to narrow the corner spread of K gm2 ro2 (an output current going as T^2, a
resistive node-B load: +4 deg at the hv_cold corners at equal UGB with an ideal 600 kOhm), or a layout
that keeps G1/F well under the budget (the ground allowance on G1 and F alone costs ~35 deg at 100 pF:
typ 67 -> 31.5 deg). Heavy class: the cold corners at 1 nF and typ at 10 nF pull on the same phase; the
flat stretch of the booster between 1/(Rf Cf) and 1/(Rf C_island) spans only Cf/C_island ~ 10 while the
10x load range plus margin needs more.
