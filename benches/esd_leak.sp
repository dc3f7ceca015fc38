* esd: leakage current the cell draws from PAD at 85 C, PAD held at 0, VDD/2 and VDD
* (the amplifier output supplies it); the worst magnitude is reported.
{{libs}}
.include {{dut_file}}
.temp 85
Vdd vdd 0 {{vdd}}
Vpad pad 0 0
XDUT pad core vdd 0 esd
.control
let lmax = 0
foreach v 0 {{vmid}} {{vdd}}
  alter Vpad dc=$v
  op
  let l = abs(i(Vpad))
  echo LEAK v_pad=$v i=$&l
  if l > lmax
    let lmax = l
  end
end
echo RESULT leak_85 $&lmax
.endc
.end
