# 2-input mux record for the extracted-view mux test (tests/test_mux2_extracted.py)
name: tmux2_pex
load: {class: 0.1-1nF, cl_min_nF: 0.1, cl_max_nF: 1.0}
mux_inputs: 2
esd_class: light
supply: {min_V: 1.08, max_V: 1.32}
