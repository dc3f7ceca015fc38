* Loop gain of an amplifier in unity-gain feedback over load CL (Tian double injection), plus supply
* current. The DUT (model or transistor netlist) is filled in: pins inp inn out vdd vss.
* Placeholders: libs, dut_include, dut_instance, pre_osdi, vdd, vcm, cl_list, fstart, fstop
{{libs}}
{{dut_include}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vin inp 0 {{vcm}}
{{dut_instance}}
CL out 0 1n
* probe: Vi between the amplifier input (inn) and the driving side (out); Ii injects into inn
Vi inn out dc 0 ac 0
Ii 0 inn dc 0 ac 0
.control
{{pre_osdi}}
define tian(v1,i1,v2,i2) -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
op
let idd = -i(Vdd)
let vout_dc = v(out)
echo RESULT idd $&idd
echo RESULT vout_dc $&vout_dc
foreach cl {{cl_list}}
  alter CL $cl
  alter Vi acmag=1
  alter Ii acmag=0
  ac dec 40 {{fstart}} {{fstop}}
  let v1 = v(inn)
  let i1 = i(Vi)
  set pv = $curplot
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec 40 {{fstart}} {{fstop}}
  let T = tian({$pv}.v1, {$pv}.i1, v(inn), i(Vi))
  let Tdb = db(T)
  let Tph = 180/pi*cph(T)
  meas ac a0 find Tdb at={{fstart}}
  meas ac ugb when Tdb=0
  meas ac phx find Tph at=ugb
  let pm = 180 + phx
  echo RESULT a0_db_$cl $&a0
  echo RESULT ugb_$cl $&ugb
  echo RESULT pm_$cl $&pm
  destroy $pv
end
.endc
.end
