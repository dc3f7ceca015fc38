# Views: LEF abstracts and Verilog-A models

## LEF (`make lef` → `whittle.views.lef:run`)

We write the LEF with **our own writer**, `whittle/views/lef.py`, on `klayout.db`. We use neither magic's
`lef write` nor the kit's macros. KLayout can read LEF but cannot write it, and magic keeps only the tile
under each label as the pin.

`write_lef(gds, topcell, pin_dirs, out)` reads the block GDS:

| LEF item | where it comes from |
|---|---|
| `SIZE` | prBoundary 189/4 (else 189/0). All geometry is shifted so that its lower-left corner is (0, 0). |
| `PIN` | One per **top-level** text on `<metal>/25`. Subcell labels are ignored because they would leak device pins. |
| pin shape | The `<metal>/2` pin polygon under the text, or else the drawn `<metal>/0` polygon under it. Manhattan shapes are split into `RECT`s; other shapes become `POLYGON`. |
| `DIRECTION` / `USE` | By name: VDD → INOUT POWER, VSS → INOUT GROUND, `IN<n>`/`SEL<n>`/INP/INN → INPUT, OUT → OUTPUT, PAD/CORE → INOUT. Any other name is an error. |
| `OBS` | Drawn metal minus the pins, per layer. |
| layer names | Metal1 (8), Metal2 (10), Metal3 (30), Metal4 (50), Metal5 (67), TopMetal1 (126), TopMetal2 (134), as in `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`. |

Read-back check: `compare_pins(gds, topcell, lef)` reads the LEF again with KLayout's LEF reader, together
with the kit tech LEF. It then compares every pin with the GDS: the name, the layers, and the exact area
(XOR of the pin shapes, in 1 nm units). It also compares `SIZE` with the prBoundary. `make lef` writes
`build/<v>/<block>.lef` for every block GDS that is present (amp, mux, esd, channel) and checks each one this
way. If there is no GDS, or a read-back differs, it exits non-zero with a message.

Tests: `tests/test_lef.py` uses the cell drawn by `tests/cases/lef_testcell.py`. That cell has a prBoundary off
the origin, a pin box, a label-only pin on drawn Metal2, an L-shaped pin, Metal3 pins, OBS wiring and a
labelled subcell. The tests also plant two faults (a pin deleted from the LEF, a rectangle moved by 0.1 µm),
and the read-back must report both.

## Verilog-A models (`make va` → `whittle.views.veriloga:run`)

`build/<v>/amp.va` (module `amp_<variant>`, pins `inp inn out vdd vss`) and `build/<v>/channel.va` (module
`channel_<variant>`, pins `in0.. sel0.. pad vdd vss`) are generated from `whittle/views/va/*.in`. They are
compiled with `openvaf --target_cpu generic` (NO_COLOR=1) into `build/<v>/*.osdi`, which is never committed.
Load a model in ngspice with `pre_osdi <abs path>` inside `.control`, then
`.model m amp_<variant>` and `N1 inp inn out vdd vss m vos=1m`. `vos` is an instance parameter; the
others are model parameters.

### Amplifier model
A Thevenin two-port, which is also how the transistor amplifier behaves (see the check below):

* open-circuit gain `A(s) = a0/(1 + s/wb) · H(s)`, where `wb` is the booster (dominant) pole.
  `H(s) = d + Σ sections` with `H(0) = 1`; each section is real, `g/(1 + s/w)`, or a pair,
  `(c0 + c1 s')/(1 + s'/q + s'²)` with `s' = s/wn`. `H` carries the booster zero and the internal poles and
  zeros.
* output impedance `Zo(s) = rob (1 + kzo s/wpo)/(1 + s/wpo)`, realised as `rob` in series with R2 ‖ L.
  The loop gain in unity feedback is therefore `A/(1 + s CL Zo)`, and the load pole moves with CL through
  `rob`.
* large signal:
  * the input stage saturates at `vdlr`/`vdlf`, which sets the internal slew;
  * the booster state is held within `-nalimf..nalimr`, which sets windup and recovery;
  * the output current is limited to `isrc`/`isnk`;
  * the output swing is clamped at `vol`/`voh` from the rails.
* also included: supply current `idd`, input noise `en` (white) with 1/f corner `fnc`, and input
  capacitance `cin`.

### How the model is fitted (`fit_amp`)
1. **Loads and step conditions** come from the amplifier bench suite's results,
   `build/<v>/amp_bench/results.json`, written by `whittle.benches.amp.run_amp_benches` and read by
   `from_amp_suite`. The typical corner gives:
   * the loop-gain loads in the class (UGB, PM);
   * the 0.1 V settling steps;
   * `idd_op`, the output swing and the noise.

   `channel_measurements` reads `mux_ron` (kΩ) and `esd_cap` (pF) at typ from `build/<v>/signoff.json`.
   If any of these inputs is missing, `make va` stops with a message that names it.
2. **Small signal.** `benches/amp_twoport.sp` runs on the transistor netlist and gives the complex loop gain T
   at the lightest and the heaviest load. From `1/T = 1/A + s CL Zo/A`, the two loads give `A(f)` and
   `Zo(f)` point by point. On the current amplifier a third and a fourth load were predicted to < 0.1 %.
   * `a0` and `wb` come from the low-frequency part of `A`.
   * `H` comes from vector fitting (`whittle/views/vectfit.py`, Gustavsen–Semlyen) up to 10× the highest UGB.
     The order increases until the relative error is below 2 % in the three decades below that limit.
   * `rob`, `kzo` and `wpo` come from least squares on `Zo`.
3. **Large signal.** The netlist's step responses are measured at the bench's step conditions, on this
   harness's step bench (`benches/amp_step_settle.sp`) with windows long enough for the slower edge. Then
   `isrc isnk vdlr vdlf nalimr nalimf` are fitted so that the model reproduces these 1 % settling times
   (weight 1) and 20–80 % slew rates (weight 1/10). The fit is Nelder–Mead on ngspice runs of the compiled
   model.

### Comparison harness (`whittle/views/va_compare.py`)
The same benches run on the model and on the transistor netlist, in parallel:

* `benches/amp_loop_cl.sp`: Tian loop gain over CL, giving UGB and PM;
* `benches/amp_step_settle.sp`: 1 % settling and slew, rising and falling.

Tolerances: UGB ±10 %, PM ±5°, settling ±15 %. `make va` prints the table and writes
`build/<v>/va_compare.json`. It exits non-zero if a row misses its tolerance.

Last run, lowcap_mux4, typical corner, on the amplifier netlist at the time of writing (it is still being
redesigned, so these numbers regenerate with every `make va`):

| figure | worst difference, model − netlist | where |
|---|---|---|
| UGB, 9 loads 0.1–1 nF | +1.3 % | 0.17–0.32 nF |
| PM, 9 loads 0.1–1 nF | −2.6° | 0.1 nF (netlist 48.3°, model 45.7°) |
| 1 % settling, rising edge, 1 nF | +13.3 % (7.07 µs vs 8.01 µs) | |
| 1 % settling, falling edge, 1 nF | −2.1 % (48.2 µs vs 47.2 µs) | |

The A(s) fit was order 5, with a maximum relative error of 0.2 %; rob = 12.9 kΩ.

Limitations:
* The large-signal part is fitted, not derived. On an earlier amplifier revision, the falling edge paused
  at 11 mV below its target for about 20 µs before recovering. The model could not reproduce that shape:
  its settling was 31 % short.
* Only the typical corner is modelled.
* `Zo` is fitted with a single zero–pole pair, which accounts for up to about 2° of the PM error at the
  lightest load.

### Channel model
* mux: each input `in<i>` connects to the amplifier input through `ron<i>` when the SEL bits spell `i`
  (SEL0 is the LSB, logic threshold VDD/2), and through `roff` otherwise.
* the amplifier core as a unity-gain buffer (INN = OUT = CORE, as in `whittle/netlist/channel.py`);
* the ESD cell as `resd` (CORE to PAD) plus `cesd` at PAD.

### Tests
`tests/test_veriloga.py`:
* **Model alone, with `tests/cases/va_params_hand.json`:**
  * it compiles;
  * open-loop A0 and the UGB at 3 loads match the parameters within 2 %, and PM within 1°;
  * `vos` = 3 mV shifts the output by 3 mV ± 2 %;
  * the slew rate equals `isrc/CL` and `isnk/CL` within 10 %;
  * the channel passes the input its SEL code selects, for every code;
  * the fit recovers a known loop, both analytically and through the two-port bench in ngspice;
  * the comparison catches a planted model difference;
  * missing bench files give clear errors.
* **Real comparison on lowcap_mux4:**
  * it uses `build/<v>/amp_bench` if that is newer than the amplifier code;
  * otherwise it runs the amplifier suite in short form into a temporary folder, with the suite's signoff
    writers stubbed so that `build/` is not touched;
  * it then fits, compiles and compares, and asserts every row.
