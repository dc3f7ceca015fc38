* mux: on-resistance of the selected switch (IN0, select code 0) vs input voltage over the rail.
* OUT is held 5 mV below IN0 by an ideal bench source; Ron = 5 mV / switch current.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 0
{{sel_rest}}
Voff inoff 0 {{vmid}}
Vin in0 0 {{vmid}}
Eout outx 0 in0 0 1
Vdrop outx out 5m
Vin1 in1 0 {{vmid}}
{{dut_call}}
.control
dc Vin 0 {{vdd}} {{vstep}}
let vin = v(in0)
let ron = 5m / abs(i(Vdrop))
meas dc ron_mid find ron at={{vmid}}
meas dc ron_sig_max max ron from={{vlo}} to={{vhi}}
meas dc ron_rail_max max ron
echo RESULT ron_mid $&ron_mid
echo RESULT ron_sig_max $&ron_sig_max
echo RESULT ron_rail_max $&ron_rail_max
wrdata ron_vs_vin.txt ron
.endc
.end
