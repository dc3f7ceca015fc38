# expect: field=load.cl_min_nF; says=CL min 1.0 nF >= CL max 0.1 nF
name: bad_cl_min_ge_max
load:
  class: 0.1-1nF
  cl_min_nF: 1.0
  cl_max_nF: 0.1
mux_inputs: 4
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
