* One long MOS beside a stack of equal shorter ones (the same gate, |Vgs| = {{vgs}} V, |Vds| = {{vds}} V,
* tt, {{temp}} C): their drain currents, for whittle.devices.characterize.stack_unit_length.
{{libs}}
.option temp={{temp}}
Vdd vdd 0 1.2
Vg g 0 {{vg}}
Vd1 d1 0 {{vd}}
Vd2 d2 0 {{vd}}
XS d1 g {{src}} {{src}} {{model}} w={{w}} l={{l_single}}
{{stack}}
.control
op
echo RESULT i_single $&i(Vd1)
echo RESULT i_stack $&i(Vd2)
.endc
.end
