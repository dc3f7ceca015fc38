# expect: field=mux_inputs; says=allowed: 2, 4, 8
name: bad_mux_count
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 3
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
