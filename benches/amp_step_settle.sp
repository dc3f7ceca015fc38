* Step response of an amplifier in unity-gain feedback into CL: 1 % settling of the rising and the
* falling edge, and the 20-80 % slew rate of each. DUT filled in: pins inp inn out vdd vss.
* Placeholders: libs, dut_include, dut_instance, pre_osdi, vdd, vlo, vhi, cl, tstep and the times
* tedge (rising edge), twidth = 2*tedge, tfall = 3*tedge, trise_end, tfall_end, tmax
{{libs}}
{{dut_include}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* rising edge at tedge, falling edge at 3*tedge (each edge gets 2*tedge to settle)
Vin inp 0 pulse({{vlo}} {{vhi}} {{tedge}} 1n 1n {{twidth}} {{tmax}})
{{dut_instance}}
* unity-gain feedback
Vtie inn out dc 0
CL out 0 {{cl}}
.control
{{pre_osdi}}
tran {{tstep}} {{tmax}} 0 {{tstep}}
let step = {{vhi}} - {{vlo}}
let tol = 0.01 * step
* rising edge: window tedge .. 3*tedge, final value at the window end
meas tran vfr find v(out) at={{trise_end}}
let badr = (abs(v(out) - vfr) gt tol) * (time gt {{tedge}}) * (time lt {{trise_end}}) * time
let tsr = vecmax(badr) - {{tedge}}
meas tran vff find v(out) at={{tfall_end}}
let badf = (abs(v(out) - vff) gt tol) * (time gt {{tfall}}) * (time lt {{tfall_end}}) * time
let tsf = vecmax(badf) - {{tfall}}
let v20 = {{vlo}} + 0.2 * step
let v80 = {{vlo}} + 0.8 * step
meas tran t20r when v(out)=v20 rise=1 from={{tedge}}
meas tran t80r when v(out)=v80 rise=1 from={{tedge}}
meas tran t80f when v(out)=v80 fall=1 from={{tfall}}
meas tran t20f when v(out)=v20 fall=1 from={{tfall}}
let srr = 0.6 * step / (t80r - t20r)
let srf = 0.6 * step / (t20f - t80f)
echo RESULT settle_rise $&tsr
echo RESULT settle_fall $&tsf
echo RESULT slew_rise $&srr
echo RESULT slew_fall $&srf
echo RESULT vfinal_rise $&vfr
echo RESULT vfinal_fall $&vff
.endc
.end
