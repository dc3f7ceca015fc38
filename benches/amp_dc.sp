* amp bench (3): open-loop gain with the loop closed at DC (L/C break: DC through Lb, AC to a source
* through Cb), CMRR at DC and vs frequency, PSRR from VDD and VSS, input-referred noise.
* Echoes RESULT a0_db, cmrr_dc_db, cmrr_<f>_db, psrr_vdd_db, psrr_vss_db, noise_<f> (V/sqrt(Hz)),
* noise_int_uv (integrated {{nf_lo}}..{{nf_hi}} Hz, uV rms), vout_dc.
{{libs}}
.temp {{temp}}
.include {{dut}}
Vdd VDD 0 {{vdd}} ac 0
Vss VSS 0 0 ac 0
Vin INP 0 {{vcm}} ac 0
Vcmr cmr 0 0 ac 0
XA INP INN OUT VDD VSS amp
CL OUT 0 {{cl}}
* DC feedback only: Lb passes DC, Cb ties INN's AC to node cmr (ground for DM, the CM source for CM)
Lb OUT INN 1e12
Cb INN cmr 1
.control
op
let vout_dc = v(out)
echo RESULT vout_dc $&vout_dc
* differential gain
alter Vin acmag=1
ac dec 10 1m 10meg
let adm = v(out)
set pdm = $curplot
meas ac a0_db find vdb(out) at=1m
echo RESULT a0_db $&a0_db
* common mode: INP and (AC) INN driven together. The 1e-18 floor keeps db() defined where the response
* is exactly zero at one point of the sweep (seen once: highcap, tt_lv_hot); it sits 300 dB below any real value
alter Vcmr acmag=1
ac dec 10 1m 10meg
let cmrr = db({$pdm}.adm) - db(mag(v(out)) + 1e-18)
meas ac cmrr_dc_db find cmrr at=1m
meas ac cmrr_1k find cmrr at=1k
meas ac cmrr_100k find cmrr at=100k
echo RESULT cmrr_dc_db $&cmrr_dc_db
echo RESULT cmrr_1k_db $&cmrr_1k
echo RESULT cmrr_100k_db $&cmrr_100k
alter Vin acmag=0
alter Vcmr acmag=0
* supply rejection: VDD then VSS, inputs AC-grounded
alter Vdd acmag=1
ac dec 10 1m 10meg
let psrr_vdd = db({$pdm}.adm) - db(mag(v(out)) + 1e-18)
meas ac psrr_vdd_db find psrr_vdd at=1m
meas ac psrr_vdd_1k find psrr_vdd at=1k
echo RESULT psrr_vdd_db $&psrr_vdd_db
echo RESULT psrr_vdd_1k_db $&psrr_vdd_1k
alter Vdd acmag=0
alter Vss acmag=1
ac dec 10 1m 10meg
let psrr_vss = db({$pdm}.adm) - db(mag(v(out)) + 1e-18)
meas ac psrr_vss_db find psrr_vss at=1m
echo RESULT psrr_vss_db $&psrr_vss_db
alter Vss acmag=0
* input-referred noise (the break keeps the amplifier open-loop above ~mHz)
noise v(out) Vin dec 10 {{nf_lo}} {{nf_hi}}
setplot previous
* spectrum points: 10 per decade from {{nf_lo}} Hz, so 1 kHz and 10 kHz sit at fixed indices
let n1k = inoise_spectrum[{{i1k}}]
let n10k = inoise_spectrum[{{i10k}}]
let fchk = frequency[{{i1k}}]
echo RESULT noise_1k $&n1k
echo RESULT noise_10k $&n10k
echo RESULT noise_f1k_check $&fchk
setplot next
let nint = inoise_total * 1e6
echo RESULT noise_int_uv $&nint
.endc
.end
