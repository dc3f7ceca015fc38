Trimmed copy of the bench outputs of a lowcap_mux4 build (short form, schematic view): amp_bench
results.json (loop-gain raw + a few measurements) and pm_over_cl.csv for typ and ss_lv_cold,
channel_bench figures, mux Ron (results + every 3rd point of the typ ron_vs_vin.txt), ESD results.
Used by tests/test_plots.py only; the extracted views are made in the test by copying these.
