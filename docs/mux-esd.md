# Analog mux and pad-side ESD cell (circuit level)

Code: `whittle/sizing/mux.py`, `whittle/sizing/esd.py` (sizing as code), `whittle/netlist/mux.py`,
`whittle/netlist/esd.py`, `whittle/netlist/logic.py` (netlists), `benches/mux_*.sp`, `benches/esd_*.sp`,
`whittle/benches/mux.py`, `whittle/benches/esd.py` (bench suites), `tests/test_mux_esd.py`.
Every number below was measured by these benches or by the sizing code's unit decks with the kit's
models (schematic view, ngspice 45); tables are re-written by each run in
`build/<variant>/{mux,esd}_bench/<view>/table.md`. Numbers quoted for "all 11 corners" come from
`run_*_benches(..., full=True)` on `variants/lowcap_mux4.yaml` and `variants/highcap_mux8.yaml`.

## 1. Where the mux sits: before the amplifier

The channel is `IN0..IN<N-1> -> mux -> amp INP`, amp `OUT = INN = CORE -> esd -> PAD`
(`whittle/netlist/channel.py`). The mux selects the source; the amplifier never sees its Ron in its
loop or its load.

Reason in numbers (Ron measured below: 4.04 kOhm at mid-rail, ss_lv_cold, and up to 13.5 kOhm
inside the signal range at that corner):

| mux placed | what Ron meets | consequence |
|---|---|---|
| before the amp (chosen) | the amplifier input gate, tens of fF (0.1 pF taken as a bound) | pole at 1/(2 pi 13.5 kOhm 0.1 pF) = 118 MHz, far above the 0.2 MHz UGB; no DC current, so no DC error |
| after the amp | in series with CL = 0.1-10 nF, and inside the loop if feedback is taken at the pad | pole 1/(2 pi 4.04 kOhm 1 nF) = 39 kHz, below the required 0.2 MHz UGB at 1 nF; 10 nF: 3.9 kHz. 1 % settling through Ron alone: 4.6 Ron CL = 19 us at 1 nF, 186 us at 10 nF, against the 20 us row; with the feedback at the amp side the pad would lag by the same RC outside the loop |

So after the amplifier the mux would break ugb_1nF and settling_1pct whatever the amplifier does;
before it, the mux's Ron costs nothing measurable.

## 2. Mux circuit

- N transmission gates `IN<i> -> OUT` (sg13_lv_nmos + sg13_lv_pmos), **bodies: nmos at VSS
  (p-substrate), pmos at VDD (one shared n-well)**. Per-switch wells tied to the signal would add
  well-to-substrate capacitance and leakage on every input and cost area.
- Decoder, our own static CMOS (`whittle/netlist/logic.py`): each SEL bit -> two inverters
  (complement and buffer, so the pin sees one gate); for k >= 2 each input has a NAND_k of its
  literals (active-low pmos gate) and an inverter (nmos gate); for k = 1 the literals drive the gates
  directly. Logic devices nmos 0.5/0.13 um, pmos 1/0.13 um (NAND nmos widened by k).
- Device count: 2:1 8 MOS (4 decoder + 4 switch); 4:1 40 (32 + 8); 8:1 92 (76 + 16).
- Decoder truth table checked by `benches/mux_select.sp` (every input at its own level, every code):
  OUT within 3.9 mV (4:1) / 4.2 mV (8:1) of the selected input at typ with a 1 MOhm load.

### Sizing (`whittle/sizing/mux.py`)

The code simulates one unit transmission gate (nmos 4 um, pmos 2 um) at all 11 spec corners:
Ron at VDD/2 and the corner's supply; off-leakage at 85 C over the signal range; the on switch's
gate (tunnelling) current at the signal-range ends; Cgg and Vgs-Vth. Ron scales as 1/W and leakage as W,
so `W = R_unit / (0.75 * 5 kOhm)` (25 % margin) and the off sum is `(N-1) W I_unit`:
Ron x leakage is fixed by L and the signal range, not by W.

Signal range: **0.25 V .. VDD - 0.25 V** (the amplifier's input range; its input common mode is
~0.55 V). At the rails the off switches sit at Vgs = 0 instead of -0.25 V, and the 85 C leakage is
~400x larger (see "rail" below): no width meets both Ron and leakage rail-to-rail.

Length trade (`trade_study()`, 8:1, unit-switch predictions, worst corners ss_lv_cold for Ron,
ff_hv_hot for leakage):

| L [um] | Ron x W [kOhm um] | W for Ron [um] | off-leak per um [pA] | 7 off switches [nA] | on-switch gate current [nA] |
|---|---|---|---|---|---|
| 0.13 | 86.0 | 23.0 | 9.5 | 1.53 | 2.27 |
| 0.18 | 26.8 | 7.2 | 9.3 | 0.47 | 1.47 |
| 0.25 | 13.8 | 3.7 | 10.9 | 0.28 | 1.25 |
| **0.30** | 11.6 | 3.1 | 11.6 | 0.25 | 1.31 |
| 0.40 | 10.3 | 2.8 | 12.3 | 0.24 | 1.61 |
| 0.50 | 10.5 | 2.8 | 12.3 | 0.24 | 2.00 |

The kit's reverse short-channel effect (Vth falls as L grows) makes a longer switch *better* at the
cold low-supply corner: Ron x W falls 7x from 0.13 to 0.3 um while the leakage per um hardly moves.
Beyond ~0.3 um the on switch's gate tunnelling (proportional to W*L) grows. Chosen: **L = 0.3 um,
nmos 3.1 um, pmos 1.6 um** (pmos:nmos = 0.5: at mid-rail and ss/-40 C the nmos carries most of the
current; the pmos serves the top of the range), one finger each. Predicted Ron 3.73 kOhm at ss_lv_cold,
off sum 0.25 nA (8:1), charge from the channel estimate 0.6 fC.

### Measured (schematic)

Ron at VDD/2 (row mux_ron, limit 5 kOhm), identical for 2:1, 4:1 and 8:1 (same switch):

| corner | typ | ss_lv_cold | ff_hv_hot | ss_lv_hot | ff_hv_cold | sf_lv_hot | fs_lv_hot | sf_hv_cold | fs_hv_cold | tt_lv_hot | tt_hv_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Ron mid [kOhm] | 1.44 | **4.04** | 0.995 | 2.91 | 0.776 | 2.30 | 1.78 | 1.14 | 0.900 | 2.01 | 1.21 |
| Ron max over 0.25..VDD-0.25 [kOhm] | 5.0 | 13.5 | 3.34 | 8.46 | 3.15 | 6.01 | 6.05 | 3.95 | 3.91 | 6.04 | 4.04 |

Worst margin +0.96 kOhm (ss_lv_cold). The row is defined at mid-rail; over the signal range Ron
peaks where the nmos fades and the half-width pmos has not yet taken over (13.5 kOhm at 0.65 V,
ss_lv_cold). Driving an amplifier gate, that is harmless (section 1); a user who needs flat Ron
raises `P_TO_N`, at the price of pmos leakage and gate current.

Off-switch leakage at 85 C (row mux_leak_85c, limit 1 nA; worst over selected line at 0.25 / VDD/2 /
VDD-0.25 V and off inputs at 0.25 / VDD-0.25 V). Bench method (`benches/mux_leak.sp`): IN0 and OUT
both held at v_sel; the selected switch is symmetric at Vds = 0, so `i(Vout) - i(Vin)` is the N-1 off
switches' channel leakage plus their OUT-side junctions (the row), and `i(Vout) + i(Vin)` is
everything that lands on the selected line, including the on switch's gate current (reported beside it):

| mux | corner | off switches (row) [nA] | selected line total incl. on-switch gate [nA] | off switches over the full rail [nA] |
|---|---|---|---|---|
| 2:1 | ff_hv_hot | 0.035 | 1.34 | 38.1 |
| 4:1 | ff_hv_hot | 0.104 | 1.41 | 114 |
| 4:1 | tt_hv_hot / ss_lv_hot / fs_lv_hot | 0.046 / 0.022 / 0.045 | 0.39 / 0.054 / 0.22 | 30 / 5.3 / 51 |
| 8:1 | ff_hv_hot | **0.243** | 1.55 | 266 |
| 8:1 | tt_hv_hot / ss_lv_hot / fs_lv_hot | 0.108 / 0.052 / 0.104 | 0.46 / 0.083 / 0.27 | 70 / 12 / 120 |

The row passes at every hot corner (worst margin +0.76 nA, 8:1 ff_hv_hot). **Finding for the
channel:** the selected line also receives the on switch's nmos gate tunnelling current, 1.3 nA at
ff_hv_hot when the selected signal is at 0.25 V (the nmos gate is 1.07 V above its channel). It is not
off-switch leakage and is not in the row, but it flows into the selected source's impedance just the same.

Other figures (hold capacitance 1 pF at OUT, select edge 1 ns; crosstalk with IN0 driven from 10 kOhm):

| figure | typ | ss_lv_cold | ff_hv_hot |
|---|---|---|---|
| charge injection, peak on 1 pF [mV] (= fC), 4:1 | 1.02 | 1.83 | 0.44 |
| charge injection, 8:1 | 2.14 | 1.87 | 1.34 |
| select-to-output delay (SEL0 50 % to OUT mid-swing, worse edge) [ns], 4:1 | 1.67 | 3.42 | 1.17 |
| select-to-output delay, 8:1 | 1.78 | 3.60 | 1.24 |
| crosstalk off -> on, 1 MHz [dB], 4:1 | -172 | -169 | -173 |

Crosstalk: the kit's PSP model has no direct drain-source capacitance, so off -> on coupling in the
schematic is only through the gate overlaps into the low-impedance decoder outputs: below -150 dB at
1 MHz, i.e. nothing. The real figure will come from the wiring; the extraction team re-runs this bench
on the extracted netlist (`run_mux_benches(..., view="extracted", netlist_text=...)`).

Planted fault: the same mux with both switch widths quartered (`build_mux(v, switch_w_scale=0.25)`)
fails mux_ron through the checker at ss_lv_cold (test `test_mux_quarter_width_fails_ron`).

## 3. ESD cell

Pins PAD CORE VDD VSS. At PAD: **diode stripes** dpantenna (anode PAD, cathode n-well = VDD) and
dantenna (anode substrate = VSS, cathode PAD), each stripe 0.6 x 10 um, its own device (layout: stripes
with guard rings); **tied-off MOS clamps** nmos (drain PAD, gate/source/body VSS) and pmos (drain PAD,
gate/source/body VDD), L = 0.13 um, 5 um fingers; **series rppd** PAD -> CORE.

### Why MOS clamps beside the diodes (numbers)

The kit's antenna-diode models are fitted for reverse bias: their forward path has 219 kOhm um^2
(area) and 1.7 MOhm um (perimeter) series resistance. Measured (`benches/esd_peer.sp`, typ):

- one of our 0.6 x 10 um stripes carries **1.9 uA** at 0.8 V beyond its rail (dpantenna 1.91 uA,
  dantenna 1.85 uA): 10 mA within the limit would need ~5000 stripes, ~30 pF;
- the kit's own IO-pad diode pair geometry (two 1.26 x 27.78 um per polarity) with the same models
  sits **21 V** above VDD / **26 V** below VSS at 10 mA.

A tied-off lv MOS turns on once PAD passes its rail by Vth; at 0.8 V beyond the rail it carries
0.108 mA/um (nmos) and 0.055 mA/um (pmos) at ss_lv_cold (the worst corner) for ~0.6 fF/um of drain.
The kit's analog pad (sg13g2_IOPadAnalog, IO library CDL) also combines pad diodes with MOS clamps
(Clamp_N20N0D / Clamp_P20N0D) and a secondary rppd; that is a peer for the architecture, nothing is copied.

### Sizing (`whittle/sizing/esd.py`)

- Clamp width: `W = I_class / I_per_um(0.8 V)` at the worst corner of the 11, rounded up to 5 um
  fingers. 0.8 V leaves 0.2 V of the 1.0 V limit for wiring IR (10 mA through 1 Ohm = 10 mV) and
  model error; each 0.1 V more margin costs ~2x width, capacitance and 85 C clamp leakage.
- Diode perimeter: **P = I_class / 0.2 mA/um per polarity**: light 10 mA -> 50 um -> 3 stripes
  (63.6 um), standard 20 mA -> 100 um -> 5 stripes (106 um). 0.2 mA/um is our design assumption for a
  steady current (contacts/metal and heating limit it, not the junction), ~50x below the pulse density
  implied by the kit's 2 kV pad diodes (116 um perimeter for a 1.33 A HBM peak = 11.5 mA/um). In
  silicon the diodes (with the parasitic vertical PNP the model leaves out) share the current; in
  simulation the clamps carry it.
- Series rppd: width from 2 mA/um (light 5 um, standard 10 um), 1 um long. Measured
  (`benches/esd_cap.sp`, 100 uA through it): light 65.9 Ohm typ (60.4-71.4 over the corners),
  standard 33.0 Ohm typ (30.2-35.7).
  It gives PAD and CORE distinct nets, and keeps the amplifier output's own junctions (at CORE)
  from sharing the injected current. It is outside the amplifier loop (feedback is at CORE):
  R CL = 71.4 Ohm x 1 nF = 71 ns (light), 35.7 Ohm x 10 nF = 0.36 us (standard), worst corner,
  i.e. 1 % settling of the pad adds <= 1.7 us to the 20 us budget. The static clamp benches see no drop across it
  (CORE is unloaded).

| class | current | clamps nmos / pmos [um] | stripes per polarity | rppd | predicted cap |
|---|---|---|---|---|---|
| light | 10 mA | 70 / 135 (14 / 27 fingers) | 3 | 5 x 1 um | 0.163 pF |
| standard | 20 mA | 135 / 270 (27 / 54 fingers) | 5 | 10 x 1 um | 0.312 pF |

### Measured (schematic, all 11 corners, cornerDIO dio_ss/dio_ff with mos_ss/mos_ff, dio_tt otherwise)

Added capacitance at PAD over 0..VDD at 1 MHz (row esd_cap, limit 1 pF; class budget light 0.5 pF):
light 0.143-0.152 pF (worst ss_lv_hot), standard 0.272-0.288 pF (worst ss_lv_hot). Both within the
class budgets with margin 0.35 / 0.71 pF.

CORE excursion beyond the rail (row esd_clamp_10mA = worse of +10 mA above VDD and -10 mA below VSS,
limit 1.0 V):

| class | corner | +10 mA | -10 mA | +I_class | -I_class | +10 mA @85 C | -10 mA @85 C | leakage 85 C [nA] |
|---|---|---|---|---|---|---|---|---|
| light | typ | 0.720 | 0.725 | = | = | 0.703 | 0.715 | 67 |
| light | ss_lv_cold | **0.797** | 0.791 | = | = | 0.768 | 0.769 | 7.0 |
| light | ff_hv_hot | 0.632 | 0.664 | = | = | 0.632 | 0.664 | 459 |
| standard | typ | 0.616 | 0.632 | 0.720 | 0.731 | 0.594 | 0.614 | 134 |
| standard | ss_lv_cold | 0.696 | 0.702 | **0.797** | **0.797** | 0.661 | 0.666 | 13.9 |
| standard | ff_hv_hot | 0.530 | 0.565 | 0.632 | 0.671 | 0.530 | 0.565 | 917 |

Worst row value over all 11 corners: light 0.797 V (ss_lv_cold, margin +0.20 V); standard 0.702 V
(ss_lv_cold, +0.30 V); at the class current the standard cell reaches 0.797 V (ss_lv_cold).

**Finding for the channel:** the clamps' 85 C off-leakage is 459 nA (light) / 917 nA (standard) at
ff_hv_hot (67 / 134 nA typ process at 85 C), drawn from the pad, i.e. supplied by the amplifier
output as a DC load. It is the price of clamps that meet 1.0 V at 10-20 mA in this kit; the diodes
alone leak pA.

### Peers from the kit (measured by `benches/esd_peer.sp` and the IO library GDS)

| kit peer | capacitance [pF] (worst over 0..VDD, typ) | at 10 mA | area (IO GDS bbox) |
|---|---|---|---|
| diodevdd_2kv (sg13g2_esd.lib model) | 0.031 | 1.00 V above VDD | - |
| diodevss_2kv (sg13g2_esd.lib model) | 0.033 | 0.98 V below VSS | - |
| diodevdd_4kv / diodevss_4kv | 0.061 / 0.066 | - | - |
| sg13g2_DCPDiode + sg13g2_DCNDiode (2 + 2 antenna diodes 1.26 x 27.78 um) | 0.113 (both) | +21 V / -26 V with the antenna models | 512 + 558 um^2 (36.7 x 13.9, 37.6 x 14.8 um) |
| sg13g2_SecondaryProtection (rppd + small diodes) | - | - | 73 um^2 |
| sg13g2_IOPadAnalog (whole analog pad cell) | - | - | 14 623 um^2 (81.2 x 180 um) |
| **ours, light** | 0.152 | 0.797 V (ss_lv_cold) | layout pending |
| **ours, standard** | 0.288 | 0.702 V (10 mA), 0.797 V (20 mA) | layout pending |

The kit's dedicated ESD diode models (diodevdd/diodevss, 35 um^2, rs 290 / 200 Ohm) clamp 10 mA at
about 1.0 V with 0.03 pF: those devices are what a production pad would use; they are IO-library
devices outside this project's primitive set (sg13_lv MOS, cmim, rppd, dantenna, dpantenna).

## 4. Running

    from whittle.benches.mux import run_mux_benches      # (variant, outdir, full=False, view="schematic", netlist_text=None)
    from whittle.benches.esd import run_esd_benches      # same form

`make VARIANT=variants/X.yaml sim` runs both through `whittle/benches/run.py`. Short form: typ,
ss_lv_cold, ff_hv_hot (mux about 3 s wall on 8 cores for 4:1, ESD 0.3-1 s); FULL=1 all 11 corners
(mux 8:1 23 s wall, ESD 1.3 s).
