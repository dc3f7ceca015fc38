# Amplifier sizing: the corner-robust search (session 4)

The hand analysis (`whittle/sizing/amp.py`, `docs/hand-analysis.md`) sets the structure: where the booster
zero sits, which gains carry the loop, what each branch costs. It cannot see three things that decided
the amplifier's failures over the 11 corners of the spec table, so they were measured and fixed first:

1. **Narrow current sources did not track.** The Rf replica's source (0.2 um PMOS) and the booster tail
   (0.41 um NMOS) sat in this kit's narrow-width regime, whose Vth shift moves with corner and
   temperature: I_rep / I_out ran 4.1e-3 .. 11.7e-3 and I_tail,booster / I_tail,main 1.4 % .. 4.2 % over
   the corners, so the booster zero walked off the output pole (Rf 4.8 .. 27.5 MOhm) and the
   node-A local loop resonated at fs_hv_cold (PM 0.2 deg, a limit cycle after power-up). Every mirror
   output is now at least `W_SRC_MIN` = 0.7 um wide; where that needs less current density the device
   is longer, its width from the device tables' density at that length and the reference's Vgs
   (`src()`, `whittle.devices.characterize.density_at_vgs`; a long NMOS carries 1.8x more than the
   l/L scaling says at 6 um). Result: I_rep / I_out 5.7e-3 .. 7.2e-3, booster / main tail 2.4 .. 3.3 %.
2. **The bias equation's current was 42 % high.** The beta multiplier was drawn from I = n Vt ln K / R
   with n = 1.3; the measured reference was 213 nA for 150 nA. `N_BETA` = 1.85 draws R so the named
   currents are the real ones (I_REF / Vt stays within 6.2 .. 9.0 uS over mos x res corners x
   temperature: a constant-gm bias, as designed).
3. **The Rf bypass diode leaked at 85 C** (20 nS beside Rf's 75 nS at ff_hv_hot with 10 um): it is now
   20 um (light class) / 40 um (heavy class) long, drawn as 5 um devices in series (one serpentine).
   It stays: without it the amplifier falls into a limit cycle after a supply ramp at several corners
   (up to 224 mV, 311 uA).

Then the knobs of `CLASS` and the module constants were chosen by a search on the benches themselves
(`whittle/sizing/search.py`): a (1+3) evolution strategy over 25 knobs, each candidate simulated at
all 11 corners (Tian loop gain over the class's CL range, the 0.1 V step into 1 nF at the five slowest
corners, the supply ramp, DC gain and CMRR) with a layout overlay on the schematic (ground C of
8-15 fF on A, G1, F, X, DA, VGRF, BL, BH, DM and 0.15-0.5 fF couplings between them), maximising the
worst normalised margin. About 230 candidates per class over ~2 hours (restarted several times as the objective gained the supply ramp, CMRR and more knobs). The values were
rounded and the heavy class's CMRR null re-centred by hand (GMB_BALANCE 1.045 -> 1.10).

Measured by the same benches (schematic, no overlay; `python -m whittle.sizing.search
variants/<v>.yaml --table --overlay 0`; settling at the five slowest corners only, every corner in
`make ... sim FULL=1`). Failing cells in bold.

## highcap_mux8 (1-10 nF)

Before (session 3 sizing):

| corner | PM worst in class [deg] | UGB 1 nF [MHz] | 1 % settling [us] | CMRR [dB] | DC gain [dB] | current [uA] | ripple after ramp [mV] |
|---|---|---|---|---|---|---|---|
| typ | **55.9** (fail) | 0.493 | **30.0** (fail) | 106.5 | 107.1 | 4.62 | 0.00 |
| ss_lv_cold | 63.9 | 0.269 | **33.6** (fail) | **75.1** (fail) | 108.6 | 2.87 | 5.16 |
| ff_hv_hot | **32.7** (fail) | 0.484 | - | **78.1** (fail) | 98.9 | 7.57 | 0.00 |
| ss_lv_hot | 59.7 | 0.297 | **36.0** (fail) | 80.6 | 101.3 | 4.64 | 0.00 |
| ff_hv_cold | **40.4** (fail) | 0.596 | - | 90.4 | 111.7 | 4.30 | 0.00 |
| sf_lv_hot | **42.3** (fail) | 0.272 | **22.7** (fail) | 93.2 | 99.8 | 5.30 | 0.00 |
| fs_lv_hot | **49.7** (fail) | 0.417 | **26.7** (fail) | **79.8** (fail) | 99.6 | 5.53 | 0.00 |
| sf_hv_cold | **42.9** (fail) | 0.283 | - | 83.9 | 109.0 | 3.64 | 0.00 |
| fs_hv_cold | **0.2** (fail) | 0.840 | - | 105.8 | 115.0 | 3.76 | **38.06** (fail) |
| tt_lv_hot | **49.6** (fail) | 0.365 | - | 88.2 | 101.1 | 5.40 | 0.00 |
| tt_hv_hot | 52.2 | 0.490 | - | 87.1 | 104.1 | 5.98 | 0.00 |

After:

| corner | PM worst in class [deg] | UGB 1 nF [MHz] | 1 % settling [us] | CMRR [dB] | DC gain [dB] | current [uA] | ripple after ramp [mV] |
|---|---|---|---|---|---|---|---|
| typ | 60.0 | 0.495 | 11.1 | 103.7 | 105.0 | 3.68 | 0.00 |
| ss_lv_cold | 60.4 | 0.578 | **23.6** (fail) | 81.5 | 109.8 | 2.19 | 0.46 |
| ff_hv_hot | **47.2** (fail) | 0.415 | - | 80.9 | 93.2 | 6.24 | 0.00 |
| ss_lv_hot | 57.5 | 0.299 | 19.3 | 86.5 | 101.0 | 3.69 | 0.00 |
| ff_hv_cold | **49.9** (fail) | 0.700 | - | 100.6 | 108.0 | 3.44 | 0.00 |
| sf_lv_hot | 52.3 | 0.299 | 11.1 | 115.1 | 98.1 | 4.25 | 0.00 |
| fs_lv_hot | 53.2 | 0.306 | 15.0 | 82.7 | 95.0 | 4.45 | 0.00 |
| sf_hv_cold | 58.1 | 0.636 | - | 88.5 | 108.4 | 2.87 | 0.02 |
| fs_hv_cold | **48.4** (fail) | 0.703 | - | 95.9 | 112.7 | 3.00 | 0.04 |
| tt_lv_hot | 53.6 | 0.306 | - | 88.3 | 98.2 | 4.35 | 0.00 |
| tt_hv_hot | 56.0 | 0.415 | - | 93.4 | 101.0 | 4.83 | 0.00 |

## lowcap_mux4 (0.1-1 nF)

Before (session 3 sizing):

| corner | PM worst in class [deg] | UGB 1 nF [MHz] | 1 % settling [us] | CMRR [dB] | DC gain [dB] | current [uA] | ripple after ramp [mV] |
|---|---|---|---|---|---|---|---|
| typ | **51.0** (fail) | 0.334 | 18.6 | 97.2 | 107.5 | 4.63 | 0.00 |
| ss_lv_cold | 57.7 | 0.261 | **38.1** (fail) | **79.1** (fail) | 108.7 | 2.83 | 0.00 |
| ff_hv_hot | **46.1** (fail) | 0.370 | - | **79.1** (fail) | 99.4 | 7.60 | 0.00 |
| ss_lv_hot | 55.0 | 0.256 | **33.3** (fail) | 106.5 | 101.4 | 4.65 | 0.00 |
| ff_hv_cold | **45.0** (fail) | 0.336 | - | 95.7 | 112.3 | 4.30 | 0.00 |
| sf_lv_hot | 55.6 | 0.221 | **20.1** (fail) | 88.2 | 100.6 | 5.32 | 0.00 |
| fs_lv_hot | **48.5** (fail) | 0.327 | **20.4** (fail) | 80.6 | 99.5 | 5.54 | 0.00 |
| sf_hv_cold | 54.4 | 0.239 | - | 89.6 | 110.0 | 3.64 | 0.00 |
| fs_hv_cold | **35.2** (fail) | 0.571 | - | 114.0 | 115.0 | 3.93 | 0.00 |
| tt_lv_hot | 53.5 | 0.284 | - | 83.9 | 101.4 | 5.42 | 0.00 |
| tt_hv_hot | **48.7** (fail) | 0.365 | - | 83.3 | 104.6 | 5.99 | 0.00 |

After:

| corner | PM worst in class [deg] | UGB 1 nF [MHz] | 1 % settling [us] | CMRR [dB] | DC gain [dB] | current [uA] | ripple after ramp [mV] |
|---|---|---|---|---|---|---|---|
| typ | 60.8 | 0.253 | 10.0 | 84.7 | 103.7 | 4.51 | 0.00 |
| ss_lv_cold | 62.9 | **0.195** (fail) | **22.5** (fail) | 95.1 | 109.1 | 2.73 | 0.00 |
| ff_hv_hot | **49.0** (fail) | 0.306 | - | 81.5 | 93.3 | 7.62 | 0.00 |
| ss_lv_hot | 67.0 | **0.176** (fail) | 16.5 | 80.2 | 99.2 | 4.56 | 0.00 |
| ff_hv_cold | 52.6 | 0.371 | - | 91.3 | 107.3 | 4.37 | 0.00 |
| sf_lv_hot | 57.7 | **0.194** (fail) | 11.8 | 80.1 | 97.4 | 5.20 | 0.00 |
| fs_lv_hot | 60.0 | 0.208 | 12.5 | 81.1 | 93.5 | 5.45 | 0.00 |
| sf_hv_cold | 56.1 | 0.255 | - | 92.8 | 108.1 | 3.51 | 0.00 |
| fs_hv_cold | 53.0 | 0.341 | - | 90.8 | 111.2 | 3.66 | 0.00 |
| tt_lv_hot | 59.6 | 0.205 | - | 80.8 | 96.9 | 5.31 | 0.00 |
| tt_hv_hot | 59.6 | 0.260 | - | 80.5 | 100.0 | 5.87 | 0.00 |

## What is left, and what was tried

- **Phase margin at the fast corners** (heavy class ff_hv_hot 47.2 deg at 10 nF, ff_hv_cold /
  fs_hv_cold 48-50 deg at 1 nF; light class ff_hv_hot 49.0 deg at 1 nF): the booster zero drifts with
  the Rf replica (Rf x I_rep / Vt = 3.3 at ff_hv_hot .. 5.8 at ss_lv_cold: the replica sees Vds = Vgs,
  the floating device Vds = 0, and DIBL differs), and the loop gain spreads 2.3x (gm2 ro2 of the
  short NMOS M2 at low Vds: 13.6 .. 22.5; gma Rf 1.4 .. 2.7). The two ends of the class pull the zero
  opposite ways; the search balanced them.
- **UGB at 1 nF, light class, slow-hot corners** (0.176 .. 0.195 MHz, limit 0.2): the same spread;
  more GAMMA lifts them but costs the fast corners' PM more than it gains (GAMMA 2.06 / 2.2 / 2.4:
  ff_hv_cold 52.3 / 45.3 / 42.0 deg).
- **1 % settling at ss_lv_cold** (22.5 / 23.6 us, limit 20): after the falling edge the closed loop
  keeps a pole near the booster zero (~10 kHz at ss_lv_cold, where Rf is largest): a 4 mV tail with
  a ~15 us time constant. The clamp at A and the gmb current limit do not move it (scanned).
  The rising edge was fixed by the larger class-B devices (ss_lv_cold 27.8 -> 13.3 us).
- Tried and dropped: a PMOS half of Rf referenced to A (symmetric pseudo-resistor: F recovers fast
  after a step, but its replica and gate capacitance cost 20-60 deg at the light end); series-stacked
  mirror outputs (track best, 1.11x spread, but the serpentine primitive is not DRC-clean for wide
  short devices: left for the layout); a composite (self-cascode) booster tail (CMRR unchanged: the
  common-mode leak is the pair's top devices' output conductance, which the long L_BP_TOP addresses);
  a lower Rm (damping node A: no PM gain, DC gain lost); an explicit capacitor on G1.

## Area (session 11)

The corner-robust resize above grew the amplifier past its 3000 um2 limit (3183 um2 light class, 3023 um2
heavy class at the start of session 11; the light class's two PMOS rows were 89.8 um wide, the heavy
class's NMOS rows 84.4 um). Three changes, each checked with the kit's full DRC deck and LVS, brought it
back without touching the loop's devices:

| change | where | effect |
|---|---|---|
| the Rf replica's source MREPS (0.815 x 14 um, 0.765 x 18 um) as 3 units and the Rm loop's tail MVT (0.15 x 11.6 / 16 um) as 4 units in series, each one serpentine (`sizing.amp.STACK`) | netlist and layout | PMOS rows 89.8 -> ~80 um (light class) |
| each unit's length trimmed so that the stack carries the single device's current at typ (`devices.characterize.stack_unit_length`, two ngspice operating points, cached): a plain L/ns split carried 0.96-0.98 (MREPS) and 0.87-0.94 (MVT) of it over the corners | sizing | stack / single current 1.000 and 0.999 at typ |
| the four start-up diodes MST1..4 on one dogbone, each gate head over its drain pad (`layout.stacks.diode_chain_prim`) instead of four cells in 1.8 um slots | layout only | NMOS rows -7 um (heavy class) |

The serpentine (`layout.stacks.chain_prim`) had only been used with 0.15 um strips; for strips wider than
its 0.30 um contact pad its gate bar sat on the top strip and the pSD/NWell missed the strips' ends (52 DRC
errors on MREPS). Both are fixed, and the primitive sweep now carries 0.815 um and 1.2 um strips.

Measured, schematic, short form (before -> after the stacks): light class PM typ 60.86 -> 60.68 deg,
ff_hv_hot 48.99 -> 48.79, UGB(1 nF) ss_lv_cold 0.1951 -> 0.1979 MHz, settling ss_lv_cold 22.46 -> 22.70 us;
heavy class PM typ 60.04 -> 60.09, ff_hv_hot 47.15 -> 46.97, ss_lv_cold 60.44 -> 59.50, settling ss_lv_cold
23.62 -> 23.62 us; DC gain, CMRR and current within 0.2 dB / 0.1 %. Area from the boundary: 2869 um2 (light)
and 2893 um2 (heavy).

The extracted light-class amplifier lost phase margin with the new placement (typ, worst over the class:
49.5 -> 44.0 deg at 100 pF; `python -m whittle.extract.sensitivity`: 66.4 deg with every coupling C removed,
59.8 deg with only the 0.74 fF BH-F Metal2 pair removed). The router's critical-pair budget (F, the input
pairs' inner nodes against the output stage) is only applied where a net is "hot", and the hot group is
off, so it never fires; applying it moved the coupling elsewhere and measured worse (42.2 deg at 100 pF,
44.4 at 1 nF), so the shipped router keeps the old behaviour and the row stays open (issue 6).
