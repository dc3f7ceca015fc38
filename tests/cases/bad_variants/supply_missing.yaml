# expect: field=supply; says=missing field
name: bad_supply_missing
load:
  class: 0.1-1nF
  cl_min_nF: 0.1
  cl_max_nF: 1.0
mux_inputs: 4
esd_class: light
