* mux: sum of the off-switch leakage seen by the selected line (IN0, code 0) at 85 C.
* IN0 and OUT both held at v_sel by bench sources (the selected switch has Vds = 0), every off
* input at v_off. The selected switch is symmetric at Vds = 0: its gate tunnelling splits equally
* to IN0 and OUT and its IN0-side junction equals its OUT-side one, so
*   i(Vout) - i(Vin) = the N-1 off switches' channel leakage + their OUT-side junctions  (the row)
*   i(Vout) + i(Vin) = everything the block puts on the selected line, incl. the on switch's gate
*                      current (reported beside the row).
* Worst over v_sel in {lo, mid, hi} and v_off in {lo, hi} of the signal range; the off-switch sum
* over the full rail (0 / VDD) is reported as information.
{{libs}}
.include {{dut_file}}
.temp 85
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 0
{{sel_rest}}
Voff inoff 0 {{vlo}}
Vin1 in1 0 {{vlo}}
Vin in0 0 {{vmid}}
Vout out 0 {{vmid}}
{{dut_call}}
.control
* (accumulators live in the const plot: vectors made after an op vanish with its plot)
let worst = 0
let worst_tot = 0
let worst_rail = 0
foreach vs {{vlo}} {{vmid}} {{vhi}}
  foreach vo {{vlo}} {{vhi}}
    alter Vin dc=$vs
    alter Vout dc=$vs
    alter Voff dc=$vo
    alter Vin1 dc=$vo
    op
    let il = abs(i(Vout) - i(Vin))
    let it = abs(i(Vout) + i(Vin))
    echo LEAK v_sel=$vs v_off=$vo off_switches=$&il selected_line_total=$&it
    if il > worst
      let worst = il
    end
    if it > worst_tot
      let worst_tot = it
    end
  end
end
foreach vs 0 {{vdd}}
  foreach vo 0 {{vdd}}
    alter Vin dc=$vs
    alter Vout dc=$vs
    alter Voff dc=$vo
    alter Vin1 dc=$vo
    op
    let il = abs(i(Vout) - i(Vin))
    if il > worst_rail
      let worst_rail = il
    end
  end
end
echo RESULT leak_sig $&worst
echo RESULT leak_total $&worst_tot
echo RESULT leak_rail $&worst_rail
.endc
.end
