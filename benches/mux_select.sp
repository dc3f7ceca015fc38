* mux: decoder truth table, one select code per run. Every input at its own DC level, SEL pins
* at the code's logic levels, OUT loaded by 1 MOhm to VSS; OUT must sit at the selected input.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
{{in_sources}}
{{sel_sources}}
Rload out 0 1meg
{{dut_call}}
.control
op
let err = abs(v(out) - {{v_expected}})
echo RESULT vout $&v(out)
echo RESULT select_err $&err
.endc
.end
