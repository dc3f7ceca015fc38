* Channel model: DC levels on every mux input, the select pins spell {{code}}; PAD must follow the
* selected input. Placeholders: dut_include, pre_osdi, vdd, in_sources, sel_sources, instance
{{dut_include}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{{in_sources}}
{{sel_sources}}
{{instance}}
Cpad pad 0 1n
.control
{{pre_osdi}}
op
let vpad = v(pad)
let idd = -i(Vdd)
echo RESULT vpad $&vpad
echo RESULT idd $&idd
.endc
.end
