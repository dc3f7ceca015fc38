* amp bench (4): unity-gain buffer, 0.1 V input step up at t1 and back down at t2, into each CL of
* {{cl_list}}. 1 % settling: last time |out - final| > 1 mV after the edge, with final = the output
* at the end of the edge's window (so the buffer's own offset does not count as an error).
* Echoes RESULT set_rise_<CL> / set_fall_<CL> (s after the edge; nan: never inside the band),
* sr_rise_<CL> / sr_fall_<CL> (V/s, 10-90 %), vend_rise_<CL> / vend_fall_<CL>, t_edge_rise / t_edge_fall.
* Writes wave_<CL>.txt: OUT over time (s, V) on a uniform grid of about {{wave_points}} points (the
* linearized transient, every k-th point), for the datasheet's settling figure.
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
set wr_singlescale
set wr_vecnames
echo RESULT t_edge_rise {{t1}}
echo RESULT t_edge_fall {{t2}}
foreach cl {{cl_list}}
  alter CL $cl
  tran {{tstep}} {{tstop}}
  meas tran v_end_r find v(out) at={{t2}}
  meas tran v_end_f find v(out) at={{tstop}}
  let err_r = abs(v(out) - v_end_r)
  let err_f = abs(v(out) - v_end_f)
  meas tran r_set when err_r=1m cross=last from={{t1}} to={{t2}}
  meas tran f_set when err_f=1m cross=last from={{t2}} to={{tstop}}
  meas tran r_t10 when v(out)={{v10}} rise=1 from={{t1}} to={{t2}}
  meas tran r_t90 when v(out)={{v90}} rise=1 from={{t1}} to={{t2}}
  meas tran f_t90 when v(out)={{v90}} fall=1 from={{t2}} to={{tstop}}
  meas tran f_t10 when v(out)={{v10}} fall=1 from={{t2}} to={{tstop}}
  let set_r = r_set - {{t1}}
  let set_f = f_set - {{t2}}
  let sr_r = 0.08 / (r_t90 - r_t10)
  let sr_f = 0.08 / (f_t10 - f_t90)
  echo RESULT set_rise_$cl $&set_r
  echo RESULT set_fall_$cl $&set_f
  echo RESULT sr_rise_$cl $&sr_r
  echo RESULT sr_fall_$cl $&sr_f
  echo RESULT vend_rise_$cl $&v_end_r
  echo RESULT vend_fall_$cl $&v_end_f
  linearize v(out)
  let nlin = length(time)
  let kdec = floor((nlin - 1) / {{wave_points}}) + 1
  let nw = floor((nlin - 1) / kdec) + 1
  let time_s = vector(nw)
  let v_out = vector(nw)
  let iw = 0
  dowhile iw < nw
    let time_s[iw] = time[iw * kdec]
    let v_out[iw] = v(out)[iw * kdec]
    let iw = iw + 1
  end
  setscale time_s
  wrdata wave_{$cl}.txt v_out
end
.endc
.end
