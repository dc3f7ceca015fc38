# expect: field=load.cl_min_nF/cl_max_nF; says=does not match class 1-10nF
name: bad_cl_not_class
load:
  class: 1-10nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 4
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
