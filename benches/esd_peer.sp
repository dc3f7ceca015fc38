* esd peers (typ, 27 C): the kit's own pad-side diodes, measured from the kit's models, beside ours.
*  - diodevdd_2kv / diodevss_2kv / diodevdd_4kv / diodevss_4kv: the kit's ESD diode models (sg13g2_esd.lib)
*  - iopad: the two dpantenna + two dantenna of the kit's IO pad diode cells (sg13g2_DCPDiode /
*    sg13g2_DCNDiode, 1.26 x 27.78 um each, from the IO library's CDL), with the antenna-diode models
* Capacitance at the pad (1 MHz, pad at 0 / VDD/2 / VDD, worst) and the pad excursion beyond the
* rail at +10 mA (diode to VDD) and -10 mA (diode to VSS).
{{libs}}
.temp 27
Vdd vdd 0 {{vdd}}
* capacitance fixtures: each pad driven by its own source
Vc1 c1 0 dc 0 ac 1
Xc1 vdd c1 0 diodevdd_2kv
Vc2 c2 0 dc 0 ac 1
Xc2 vdd c2 0 diodevss_2kv
Vc3 c3 0 dc 0 ac 1
Xc3 vdd c3 0 diodevdd_4kv
Vc4 c4 0 dc 0 ac 1
Xc4 vdd c4 0 diodevss_4kv
Vc5 c5 0 dc 0 ac 1
Xc5a c5 vdd dpantenna w=1.26u l=27.78u
Xc5b c5 vdd dpantenna w=1.26u l=27.78u
Xc5c 0 c5 dantenna w=1.26u l=27.78u
Xc5d 0 c5 dantenna w=1.26u l=27.78u
* clamping fixtures: 10 mA into / out of each pad
If1 0 f1 dc 10m
Xf1 vdd f1 0 diodevdd_2kv
If2 f2 0 dc 10m
Xf2 vdd f2 0 diodevss_2kv
If5 0 f5 dc 10m
Xf5a f5 vdd dpantenna w=1.26u l=27.78u
Xf5b f5 vdd dpantenna w=1.26u l=27.78u
If6 f6 0 dc 10m
Xf6a 0 f6 dantenna w=1.26u l=27.78u
Xf6b 0 f6 dantenna w=1.26u l=27.78u
* one of our diode stripes (0.6 x 10 um) held 0.8 V beyond its rail: the current the antenna-diode
* model lets it carry where our MOS clamps sit at the class current
Vs1 s1 0 {{vdd_plus}}
Xs1 s1 vdd dpantenna w=0.6u l=10u
Vs2 s2 0 -0.8
Xs2 0 s2 dantenna w=0.6u l=10u
.control
let c1m = 0
let c2m = 0
let c3m = 0
let c4m = 0
let c5m = 0
foreach v 0 {{vmid}} {{vdd}}
  alter Vc1 dc=$v
  alter Vc2 dc=$v
  alter Vc3 dc=$v
  alter Vc4 dc=$v
  alter Vc5 dc=$v
  ac lin 1 1meg 1meg
  let w = 2 * pi * 1e6
  let c1m = max(c1m, abs(imag(i(Vc1))) / w)
  let c2m = max(c2m, abs(imag(i(Vc2))) / w)
  let c3m = max(c3m, abs(imag(i(Vc3))) / w)
  let c4m = max(c4m, abs(imag(i(Vc4))) / w)
  let c5m = max(c5m, abs(imag(i(Vc5))) / w)
end
echo RESULT cap_diodevdd_2kv $&c1m
echo RESULT cap_diodevss_2kv $&c2m
echo RESULT cap_diodevdd_4kv $&c3m
echo RESULT cap_diodevss_4kv $&c4m
echo RESULT cap_iopad_diodes $&c5m
op
let x1 = v(f1) - {{vdd}}
let x2 = 0 - v(f2)
let x5 = v(f5) - {{vdd}}
let x6 = 0 - v(f6)
echo RESULT clamp_diodevdd_2kv_10mA $&x1
echo RESULT clamp_diodevss_2kv_10mA $&x2
echo RESULT clamp_iopad_dp_10mA $&x5
echo RESULT clamp_iopad_dn_10mA $&x6
let is1 = abs(i(Vs1))
let is2 = abs(i(Vs2))
echo RESULT stripe_dp_i_0v8 $&is1
echo RESULT stripe_dn_i_0v8 $&is2
.endc
.end
