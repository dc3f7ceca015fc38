* mux: charge injection onto the hold capacitance {{chold}} F at OUT when the select code changes
* from IN0 to IN1, both inputs at mid-rail: the peak disturbance of OUT, and the charge it
* stands for (C_hold * peak). Select edge 1 ns.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 PULSE(0 {{vdd}} 20n 1n 1n 80n 400n)
{{sel_rest}}
Voff inoff 0 {{vmid}}
Vin in0 0 {{vmid}}
Vin1 in1 0 {{vmid}}
Chold out 0 {{chold}}
{{dut_call}}
.control
tran 0.1n 200n
let dv = v(out) - {{vmid}}
meas tran dv_on_max max dv from=15n to=100n
meas tran dv_on_min min dv from=15n to=100n
meas tran dv_off_max max dv from=100n to=200n
meas tran dv_off_min min dv from=100n to=200n
let pk = max(max(abs(dv_on_max), abs(dv_on_min)), max(abs(dv_off_max), abs(dv_off_min)))
let q = pk * {{chold}}
echo RESULT qinj_dv_peak $&pk
echo RESULT qinj_charge $&q
.endc
.end
