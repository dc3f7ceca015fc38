# expect: field=supply; says=outside the kit's 1.2 V device range
name: bad_supply_range
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 4
esd_class: light
supply:
  min_V: 1.08
  max_V: 1.5
