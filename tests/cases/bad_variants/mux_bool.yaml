# expect: field=mux_inputs; says=wrong type bool
name: bad_mux_bool
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: true
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
