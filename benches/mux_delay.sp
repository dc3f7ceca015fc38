* mux: select-to-output delay. IN0 at the bottom, IN1 at the top of the signal range, SEL0 steps
* 0 -> 1 -> 0 (0.2 ns edges); OUT loaded by {{chold}} F. Delay from SEL0 at VDD/2 to OUT at the
* middle of its swing, rising and falling; the worse is reported.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 PULSE(0 {{vdd}} 10n 0.2n 0.2n 30n 100n)
{{sel_rest}}
Voff inoff 0 {{vmid}}
Vin in0 0 {{vlo}}
Vin1 in1 0 {{vhi}}
Chold out 0 {{chold}}
{{dut_call}}
.control
tran 0.05n 80n
meas tran t_rise trig v(sel0) val={{vmid}} rise=1 targ v(out) val={{vmid}} rise=1
meas tran t_fall trig v(sel0) val={{vmid}} fall=1 targ v(out) val={{vmid}} fall=1
let td = max(t_rise, t_fall)
echo RESULT delay_rise $&t_rise
echo RESULT delay_fall $&t_fall
echo RESULT delay $&td
.endc
.end
