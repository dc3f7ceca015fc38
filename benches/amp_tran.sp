* amp bench (4): unity-gain buffer, 0.1 V input step up at t1 and back down at t2, into each CL of
* {{cl_list}}. 1 % settling = last time |out - final| > 1 mV after the edge (cross=last on both band
* edges; python takes the later). Echoes RESULT <edge>_<bandedge>_<CL> (s) and sr_<edge>_<CL> (V/s).
{{libs}}
.temp {{temp}}
.include {{dut}}
.param CL=1n
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 pulse({{vlo}} {{vhi}} {{t1}} 20n 20n {{thalf}} 1)
XA INP OUT OUT VDD VSS amp
CL OUT 0 {CL}
.control
foreach cl {{cl_list}}
  alter CL $cl
  tran {{tstep}} {{tstop}}
  * rising edge: window t1 .. t2
  meas tran r_hi when v(out)={{vhi_p}} cross=last from={{t1}} to={{t2}}
  meas tran r_lo when v(out)={{vhi_m}} cross=last from={{t1}} to={{t2}}
  meas tran r_t10 when v(out)={{v10}} rise=1 from={{t1}} to={{t2}}
  meas tran r_t90 when v(out)={{v90}} rise=1 from={{t1}} to={{t2}}
  * falling edge: window t2 .. end
  meas tran f_hi when v(out)={{vlo_p}} cross=last from={{t2}} to={{tstop}}
  meas tran f_lo when v(out)={{vlo_m}} cross=last from={{t2}} to={{tstop}}
  meas tran f_t90 when v(out)={{v90}} fall=1 from={{t2}} to={{tstop}}
  meas tran f_t10 when v(out)={{v10}} fall=1 from={{t2}} to={{tstop}}
  meas tran v_end_r find v(out) at={{t2}}
  meas tran v_end_f find v(out) at={{tstop}}
  echo RESULT rise_hi_$cl $&r_hi
  echo RESULT rise_lo_$cl $&r_lo
  echo RESULT fall_hi_$cl $&f_hi
  echo RESULT fall_lo_$cl $&f_lo
  echo RESULT rise_t10_$cl $&r_t10
  echo RESULT rise_t90_$cl $&r_t90
  echo RESULT fall_t10_$cl $&f_t10
  echo RESULT fall_t90_$cl $&f_t90
  echo RESULT vend_rise_$cl $&v_end_r
  echo RESULT vend_fall_$cl $&v_end_f
end
.endc
.end
