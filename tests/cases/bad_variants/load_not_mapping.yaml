# expect: field=load; says=wrong type str
name: bad_load_not_mapping
load: 0.1-1nF
mux_inputs: 4
esd_class: light
supply: {min_V: 1.08, max_V: 1.32}
