* channel bench: loop gain of the amp's unity-gain loop inside the channel, in a bench-only copy of
* the channel netlist whose amp INN is a separate pin (INNB) and whose CORE net is brought out
* (COREB). The loop is broken at the INN gate (a high-impedance node, so nothing is lost): a 1 GH
* inductor closes it at DC (bias point as in the real channel), a 1 F capacitor injects the AC
* test signal. T = -v(COREB)/v(INNB); PM = 180 + phase(T) where |T| = 1. Everything the real loop
* sees is there: mux output at INP, ESD cell and CL at PAD. CL at PAD for each of {{cl_list}}.
* Echoes RESULT pm_<CL> (deg), ugf_<CL> (Hz), t0_<CL> (|T| at {{fstart}} Hz, dB).
{{libs}}
.temp {{temp}}
.include {{dut}}
.param CL=1n
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
{{in_sources}}
{{sel_sources}}
XCH {{dut_nodes}} COREB INNB channel_openloop
Lbrk COREB INNB 1G
Cinj INNB inj 1
Vinj inj 0 dc 0 ac 1
CL PAD 0 {CL}
.control
foreach cl {{cl_list}}
  alter CL $cl
  ac dec {{ppd}} {{fstart}} 1G
  let tl = -v(coreb)/v(innb)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  meas ac t0 find tdb at={{fstart}}
  let pm = 180 + phu
  echo RESULT pm_$cl $&pm
  echo RESULT ugf_$cl $&ugf
  echo RESULT t0_$cl $&t0
end
.endc
.end
