* esd: capacitance the cell adds at PAD over the signal range (PAD DC 0 .. VDD), from the
* imaginary part of the PAD admittance at 1 MHz (VDD, VSS and the floating CORE side included);
* then the series resistance PAD -> CORE.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Vpad pad 0 dc 0 ac 1
XDUT pad core vdd 0 esd
* 0 during the capacitance sweep; 100 uA drawn from CORE afterwards gives the PAD -> CORE resistance
Icore core 0 dc 0
.control
* accumulators in the const plot (vectors made after an analysis vanish with its plot)
let cmax = 0
let cmin = 1
foreach v {{vlist}}
  alter Vpad dc=$v
  ac lin 1 1meg 1meg
  let c = abs(imag(i(Vpad))) / (2 * pi * 1e6)
  echo CAP v_pad=$v c=$&c
  if c > cmax
    let cmax = c
  end
  if c < cmin
    let cmin = c
  end
end
echo RESULT cap_max $&cmax
echo RESULT cap_min $&cmin
alter Vpad dc={{vmid}}
alter Icore dc=100u
op
let rser = (v(pad) - v(core)) / 100u
echo RESULT r_series $&rser
.endc
.end
