* extraction check: the test inverter+cmim cell (tests/cases/extraction_structures.py) as {{view}} netlist:
* DC transfer point at VIN = {{vin}} V and the 50 % delay of a falling OUT for a rising input step.
{{libs}}
.include {{dut}}
Vdd vdd 0 1.2
Vin in 0 pulse(0 1.2 100p 20p 20p 2n 4n)
Vmid mid 0 {{vin}}
Xdut in out vdd 0 {{cell}}
Xdc mid outdc vdd 0 {{cell}}
.control
op
let voutdc = v(outdc)
echo RESULT vout_dc $&voutdc
tran 1p 1.5n
meas tran tfall when v(out)=0.6 fall=1
let tpd = tfall - 110p
echo RESULT tpd $&tpd
.endc
.end
