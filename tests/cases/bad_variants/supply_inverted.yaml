# expect: field=supply.min_V; says=min 1.32 V >= max 1.08 V
name: bad_supply_inverted
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 4
esd_class: light
supply:
  min_V: 1.32
  max_V: 1.08
