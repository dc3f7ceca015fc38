* amp bench (1)+(2): loop gain T of the amplifier in unity-gain feedback (Tian double injection),
* swept over load capacitance. Echoes RESULT pm_<CL> / ugb_<CL> / gm_<CL> / a0_<CL> for each CL of {{cl_list}}.
* PM = 180 + phase(T) at |T| = 1; GM = -|T|dB where phase(T) = -180 (nan if never).
{{libs}}
.temp {{temp}}
.include {{dut}}
.param CL=1n
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 {{vcm}}
XA INP INN OUT VDD VSS amp
CL OUT 0 {CL}
* probe: Vi in series at the break (amp-input side INN), Ii injects into INN
Vi INN OUT dc 0 ac 0
Ii 0 INN dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
define tian(v1,i1,v2,i2) -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
op
foreach cl {{cl_list}}
  alter CL $cl
  alter Vi acmag=1
  alter Ii acmag=0
  ac dec {{ppd}} {{fstart}} 200meg
  let v1 = v(inn)
  let i1 = i(Vi)
  set pv = $curplot
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec {{ppd}} {{fstart}} 200meg
  let T = tian({$pv}.v1, {$pv}.i1, v(inn), i(Vi))
  let Tdb = db(T)
  let Tph = 180/pi*cph(T)
  * the curve itself, for the datasheet's Bode figure (frequency, |T| dB, phase deg)
  wrdata bode_{$cl}.txt Tdb Tph
  meas ac a0 find Tdb at={{fstart}}
  meas ac ugf when Tdb=0 cross=last
  meas ac phx find Tph at=ugf
  meas ac f180 when Tph=-180
  meas ac g180 find Tdb at=f180
  let pm = 180 + phx
  let gmar = -g180
  echo RESULT pm_$cl $&pm
  echo RESULT ugb_$cl $&ugf
  echo RESULT gm_$cl $&gmar
  echo RESULT a0_$cl $&a0
  destroy $pv
end
.endc
.end
