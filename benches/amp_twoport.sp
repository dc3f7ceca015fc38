* Two-port view of an amplifier in unity-gain feedback: the complex loop gain T(f) (Tian double
* injection) at two loads is written to files; with a Thevenin output, T = A/(1 + s CL Zo), so two
* loads give the open-circuit gain A(f) and the output impedance Zo(f) point by point.
* Placeholders: libs, dut_include, dut_instance, pre_osdi, vdd, vcm, cl_a, cl_b, fstart, fstop, outdir
{{libs}}
{{dut_include}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vin inp 0 {{vcm}}
{{dut_instance}}
CL out 0 {{cl_a}}
Vi inn out dc 0 ac 0
Ii 0 inn dc 0 ac 0
.control
{{pre_osdi}}
set wr_singlescale
set wr_vecnames
define tian(v1,i1,v2,i2) -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
op
let idd = -i(Vdd)
echo RESULT idd $&idd
* load {{cl_a}} -> {{outdir}}/loop_a.txt
alter CL {{cl_a}}
alter Vi acmag=1
alter Ii acmag=0
ac dec 40 {{fstart}} {{fstop}}
let v1 = v(inn)
let i1 = i(Vi)
set pv = $curplot
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 {{fstart}} {{fstop}}
let T = tian({$pv}.v1, {$pv}.i1, v(inn), i(Vi))
let t_re = real(T)
let t_im = imag(T)
wrdata {{outdir}}/loop_a.txt t_re t_im
destroy $pv
* load {{cl_b}} -> {{outdir}}/loop_b.txt
alter CL {{cl_b}}
alter Vi acmag=1
alter Ii acmag=0
ac dec 40 {{fstart}} {{fstop}}
let v1 = v(inn)
let i1 = i(Vi)
set pv = $curplot
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 {{fstart}} {{fstop}}
let T = tian({$pv}.v1, {$pv}.i1, v(inn), i(Vi))
let t_re = real(T)
let t_im = imag(T)
wrdata {{outdir}}/loop_b.txt t_re t_im
destroy $pv
echo RESULT done 1
.endc
.end
