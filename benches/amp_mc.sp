* amp bench (6): input offset by Monte Carlo of the kit's local mismatch (mos_*_mismatch section),
* unity-gain buffer, fixed seed: setseed, then mc_source before every run (the values are drawn when
* the netlist is parsed). Echoes RESULT vos_<k> (V) for k = 0..{{nruns}}-1.
{{libs}}
.temp {{temp}}
.include {{dut}}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 {{vcm}}
XA INP OUT OUT VDD VSS amp
CL OUT 0 1n
.control
setseed {{seed}}
let run = 0
dowhile run < {{nruns}}
  mc_source
  op
  let vos = v(out) - v(inp)
  echo RESULT vos_$&run $&vos
  let run = run + 1
end
.endc
.end
