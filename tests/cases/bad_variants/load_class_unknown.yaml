# expect: field=load.class; says=allowed: 0.1-1nF, 1-10nF
name: bad_load_class_unknown
load:
  class: 0.5-5nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 4
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.32
