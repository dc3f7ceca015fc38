# expect: field=mux_inputs; says=wrong type str
name: bad_mux_wrong_type
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: four
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
