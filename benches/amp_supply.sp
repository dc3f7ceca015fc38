* amp bench (5): supply current including the bias generator, unity-gain buffer at the input common
* mode; then a supply ramp from 0 V (start-up path): current and output after the ramp.
* Echoes RESULT idd_op (A), idd_ramp (A, at the end of the ramp run), vout_ramp (V), vout_op (V),
* vout_pp_ramp (V, peak-peak output over the last {{tlast}} s: a large-signal limit cycle shows here).
{{libs}}
.temp {{temp}}
.include {{dut}}
Vdd VDD 0 pwl(0 0 {{tramp}} {{vdd}})
Vss VSS 0 0
Vin INP 0 {{vcm}}
XA INP OUT OUT VDD VSS amp
CL OUT 0 {{cl}}
.control
* operating point at full supply (pwl value at t=0 is 0: set the DC value explicitly)
alter Vdd dc = {{vdd}}
op
let idd_op = -i(Vdd)
let vout_op = v(out)
echo RESULT idd_op $&idd_op
echo RESULT vout_op $&vout_op
* start-up: ramp VDD from 0 and let the bias generator come up on its own
tran {{tstep}} {{tstop}} uic
meas tran idd_ramp find i(Vdd) at={{tstop}}
meas tran vout_ramp find v(out) at={{tstop}}
meas tran vout_pp pp v(out) from={{tfrom}} to={{tstop}}
echo RESULT vout_pp_ramp $&vout_pp
let idd_r = -idd_ramp
echo RESULT idd_ramp $&idd_r
echo RESULT vout_ramp $&vout_ramp
.endc
.end
