# expect: field=<top>; says=not a YAML mapping
- name: bad_not_mapping
- mux_inputs: 4
