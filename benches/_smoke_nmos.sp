* smoke: one nmos operating point (filled by whittle.sim.ngspice.fill)
{{libs}}
Vd d 0 0.6
Vg g 0 {{vg}}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.5u
.control
op
let id = -i(Vd)
echo RESULT id $&id
.endc
.end
