* mux: crosstalk from an off input (IN1, 1 V ac) to OUT while IN0 is selected and driven from a
* {{rsrc}} Ohm source, OUT loaded by {{chold}} F. Reported at 100 kHz, 1 MHz and 10 MHz (dB).
{{libs}}
.include {{dut_file}}
.temp {{temp}}
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 0
{{sel_rest}}
Voff inoff 0 {{vmid}}
Vin in0s 0 {{vmid}}
Rsrc in0s in0 {{rsrc}}
Vin1 in1 0 dc {{vmid}} ac 1
Chold out 0 {{chold}}
{{dut_call}}
.control
ac dec 20 1k 100meg
let xt = db(v(out))
meas ac xt_100k find xt at=100k
meas ac xt_1m find xt at=1meg
meas ac xt_10m find xt at=10meg
echo RESULT xtalk_100k_db $&xt_100k
echo RESULT xtalk_1m_db $&xt_1m
echo RESULT xtalk_10m_db $&xt_10m
.endc
.end
