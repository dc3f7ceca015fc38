* channel bench: one mux input (picked by ideal DC levels on the SEL pins) steps by 0.1 V up at t1
* and back down at t2; the unity-gain amp drives PAD (through the ESD cell) into each CL of
* {{cl_list}} at PAD. 1 % settling: last time |PAD - final| > 1 mV after the edge, final = PAD at
* the end of the edge's window (the buffer's offset does not count as an error).
* Echoes RESULT set_rise_<CL> / set_fall_<CL> (s after the edge), vend_rise_<CL> / vend_fall_<CL>,
* ovs_rise_<CL> (overshoot of the rising edge, fraction of the step), t_edge_rise / t_edge_fall.
* Writes wave_<CL>.txt: PAD over time (s, V) on a uniform grid of about {{wave_points}} points (the
* linearized transient, every k-th point), for the datasheet's step-response figure.
{{libs}}
.temp {{temp}}
.include {{dut}}
.param CL=1n
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
{{in_sources}}
{{sel_sources}}
XCH {{dut_nodes}} channel
CL PAD 0 {CL}
.control
set wr_singlescale
set wr_vecnames
echo RESULT t_edge_rise {{t1}}
echo RESULT t_edge_fall {{t2}}
foreach cl {{cl_list}}
  alter CL $cl
  tran {{tstep}} {{tstop}}
  meas tran v_end_r find v(pad) at={{t2}}
  meas tran v_end_f find v(pad) at={{tstop}}
  meas tran v_start find v(pad) at={{t1}}
  meas tran v_peak max v(pad) from={{t1}} to={{t2}}
  let err_r = abs(v(pad) - v_end_r)
  let err_f = abs(v(pad) - v_end_f)
  meas tran r_set when err_r=1m cross=last from={{t1}} to={{t2}}
  meas tran f_set when err_f=1m cross=last from={{t2}} to={{tstop}}
  let set_r = r_set - {{t1}}
  let set_f = f_set - {{t2}}
  let ovs_r = (v_peak - v_end_r) / (v_end_r - v_start)
  echo RESULT set_rise_$cl $&set_r
  echo RESULT set_fall_$cl $&set_f
  echo RESULT vend_rise_$cl $&v_end_r
  echo RESULT vend_fall_$cl $&v_end_f
  echo RESULT ovs_rise_$cl $&ovs_r
  linearize v(pad)
  let nlin = length(time)
  let kdec = floor((nlin - 1) / {{wave_points}}) + 1
  let nw = floor((nlin - 1) / kdec) + 1
  let time_s = vector(nw)
  let v_pad = vector(nw)
  let iw = 0
  dowhile iw < nw
    let time_s[iw] = time[iw * kdec]
    let v_pad[iw] = v(pad)[iw * kdec]
    let iw = iw + 1
  end
  setscale time_s
  wrdata wave_{$cl}.txt v_pad
end
.endc
.end
