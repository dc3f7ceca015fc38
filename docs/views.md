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
  * the output current is limited to `isrc`/`isnk` by a sharp limiter, `x/(1 + x⁴)^¼`, which is linear to
    about 70 % of the limit, as a class-B stage is;
  * the output swing is held at `vol`/`voh` from the rails, on the output node.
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

Tolerances: UGB ±10 %, PM ±5°, settling ±15 %.
* Every UGB and PM row is held to its tolerance.
* A settling row is held to its tolerance only when the netlist itself settles within the spec table's
  `settling_1pct` limit (20 µs). If the netlist does not, because of large-signal ringing or a slow
  recovery, the row is still printed with its difference. It is marked "not held" and does not decide the
  verdict.

The large-signal calibration follows the same rule: such an edge gets weight 0.1 instead of 1.

`make va` prints the table and writes `build/<v>/va_compare.json`. It exits non-zero if any held row misses
its tolerance.

Last `make va` runs, typical corner, against the amplifier netlist at the time of writing. The amplifier
is still being redesigned, and these numbers regenerate with every run.

| variant | figure | worst difference, model − netlist |
|---|---|---|
| lowcap_mux4 | UGB, 9 loads 0.1–1 nF | +1.3 % (0.17–0.32 nF) |
| lowcap_mux4 | PM, 9 loads | −2.6° (0.1 nF: netlist 48.3°, model 45.7°) |
| lowcap_mux4 | settling, 0.1 nF rise / fall | **−18.9 % (4.34 µs vs 3.52 µs), fails** / +2.2 % |
| lowcap_mux4 | settling, 1 nF rise | +13.7 % (7.07 µs vs 8.04 µs) |
| lowcap_mux4 | settling, 1 nF fall | −69.7 %, not held: the netlist takes 48.2 µs, ringing ±15 mV for about 45 µs after the slew |
| highcap_mux8 | UGB, 9 loads 1–10 nF | +0.7 % (1 nF) |
| highcap_mux8 | PM, 9 loads | +1.0° (1 nF) |
| highcap_mux8 | settling, 1 nF rise | +3.9 % |
| highcap_mux8 | settling, 1 nF fall; 10 nF rise / fall | not held: the netlist takes 159 µs, 64 µs and 157 µs, all beyond 20 µs |

A(s) fits: order 5 (lowcap) and order 6 (highcap), with maximum relative errors of 0.2 % and 0.1 %;
rob = 12.9 kΩ in both.

Limitations:
* The large-signal part is fitted, not derived. Its parameters are the input-stage saturation, the
  booster-state limits and the output current limits.
* On the current amplifier, the 0.1 nF rising edge ends in a slow creep (0.639 → 0.650 V over about 8 µs)
  that follows the fast slew. The model does not reproduce it: the model settles 19 % too early.
* A 10 mV step also shows model–netlist settling differences of up to about 30 %. The output stage is
  already non-linear at that level, because a step into 1 nF at the UGB draws about 20 µA.
* Only the typical corner is modelled.
* `Zo` is fitted with a single zero–pole pair, which accounts for about 2° of the PM error at the lightest
  load.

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
  * it then fits, compiles and compares, and asserts every held row.
