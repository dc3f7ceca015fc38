* amp bench (7): input common-mode range (unity-gain buffer, DC sweep of the input: the range where
* |out - in| < {{tol}}) and output swing (inverting gain -1 with ideal bench resistors around VCM:
* the output range where the error to 2*VCM - vin stays < {{tol}}).
* Echoes RESULT icmr_lo / icmr_hi / swing_lo / swing_hi (V).
{{libs}}
.temp {{temp}}
.include {{dut}}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 {{vcm}}
XA INP OUT OUT VDD VSS amp
CL OUT 0 1n
* inverting stage (second copy of the DUT)
Vref REF 0 {{vcm}}
Vx vx 0 {{vcm}}
R1 vx NI 1meg
R2 NI O2 1meg
XB REF NI O2 VDD VSS amp
.control
dc Vin 0 {{vdd}} 5m
let err = abs(v(out) - v(inp))
let ok = err lt {{tol}}
let vin = v(inp)
* first and last input value inside the tolerance band
let lo = 1e3
let hi = -1e3
let k = 0
let n = length(vin)
dowhile k < n
  if ok[k] > 0.5
    if vin[k] < lo
      let lo = vin[k]
    end
    let hi = vin[k]
  end
  let k = k + 1
end
echo RESULT icmr_lo $&lo
echo RESULT icmr_hi $&hi
dc Vx 0 {{vdd}} 5m
let ideal = 2*{{vcm}} - v(vx)
let err2 = abs(v(o2) - ideal)
let vo = v(o2)
let lo2 = 1e3
let hi2 = -1e3
let k = 0
let n = length(vo)
dowhile k < n
  if err2[k] < {{tol}}
    if ideal[k] < lo2
      let lo2 = ideal[k]
    end
    if ideal[k] > hi2
      let hi2 = ideal[k]
    end
  end
  let k = k + 1
end
echo RESULT swing_lo $&lo2
echo RESULT swing_hi $&hi2
.endc
.end
