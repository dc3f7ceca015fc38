* esd: protected-node (CORE) excursion beyond the rails with a DC current injected at PAD.
* +I: V(CORE) - VDD; -I: VSS - V(CORE). At 10 mA (the spec row) and at the class current
* {{i_cls}} A, at the corner's temperature and at 85 C. CORE carries no load (the amplifier
* output it protects is a high-impedance node for this purpose).
* Sweep (corner temperature): I at PAD from {{i_sweep_step}} A to {{i_sweep_max}} A in steps of
* {{i_sweep_step}} A, each polarity; writes sweep_pos.txt (I, V(CORE)-VDD, V(PAD)-VDD) and
* sweep_neg.txt (I < 0, VSS-V(CORE), VSS-V(PAD)) for the datasheet's clamp figure.
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Ipad 0 pad dc 10m
XDUT pad core vdd 0 esd
.control
set wr_singlescale
set wr_vecnames
option temp={{temp}}
dc Ipad {{i_sweep_step}} {{i_sweep_max}} {{i_sweep_step}}
let x_core = v(core) - {{vdd}}
let x_pad = v(pad) - {{vdd}}
wrdata sweep_pos.txt x_core x_pad
dc Ipad -{{i_sweep_step}} -{{i_sweep_max}} -{{i_sweep_step}}
let x_core = 0 - v(core)
let x_pad = 0 - v(pad)
wrdata sweep_neg.txt x_core x_pad
alter Ipad dc=10m
op
let x = v(core) - {{vdd}}
let xp = v(pad) - {{vdd}}
echo RESULT clamp_pos_10mA $&x
echo RESULT pad_pos_10mA $&xp
alter Ipad dc=-10m
op
let x = 0 - v(core)
echo RESULT clamp_neg_10mA $&x
alter Ipad dc={{i_cls}}
op
let x = v(core) - {{vdd}}
echo RESULT clamp_pos_cls $&x
alter Ipad dc=-{{i_cls}}
op
let x = 0 - v(core)
echo RESULT clamp_neg_cls $&x
option temp=85
alter Ipad dc=10m
op
let x = v(core) - {{vdd}}
echo RESULT clamp_pos_10mA_85 $&x
alter Ipad dc=-10m
op
let x = 0 - v(core)
echo RESULT clamp_neg_10mA_85 $&x
alter Ipad dc={{i_cls}}
op
let x = v(core) - {{vdd}}
echo RESULT clamp_pos_cls_85 $&x
alter Ipad dc=-{{i_cls}}
op
let x = 0 - v(core)
echo RESULT clamp_neg_cls_85 $&x
.endc
.end
