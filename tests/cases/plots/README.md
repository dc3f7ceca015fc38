Trimmed copy of the bench outputs of a lowcap_mux4 build (short form, schematic view): amp_bench
results.json (loop-gain raw + a few measurements, tran_1n RESULT lines at typ and ss_lv_cold) and
pm_over_cl.csv for typ and ss_lv_cold, cf_grid.csv (Cf 70/100/130 %, typ), every 8th point of the
amp's tran_1n/wave_1n.txt, channel_bench figures plus the step RESULT lines (edge times, final values,
settling) and every 8th point of step/wave_100p.txt and wave_1n.txt at typ and ss_lv_cold, mux Ron
(results + every 3rd point of the typ ron_vs_vin.txt), ESD results and every 10th point of the clamp
sweep (clamp/sweep_pos.txt, sweep_neg.txt) at typ and ss_lv_cold.
Used by tests/test_plots.py only; the extracted views are made in the test by copying these.
