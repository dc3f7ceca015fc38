# whittle-pads specification table: the single source of every limit.
# The checker (whittle.signoff.check), the datasheet and the tests read this file and nothing else.
#
# Each row:
#   id          row id used in signoff.json, the checker and the datasheet (fixed interface)
#   block       amp | mux | esd | channel
#   figure      what is measured
#   unit        unit of value and limits
#   brief       the brief's limit: {min: x} and/or {max: x}
#   limit       the project's limit (same form); equal to brief unless a reason is written
#   corners     where the row is checked: list of corner names (see corners: below)
#   reason      only when limit != brief: one or two sentences with numbers (hand-analysis.md)
#   per_class   optional: limit keyed by load class when the row depends on it
#
# Rule: after the foundation milestone a limit changes only with a written engineering
# reason in this file (hand analysis with numbers), never to make a row pass.

corners:
  # name: [mos, cap, res, vdd, temp]
  typ:        [mos_tt, cap_typ, res_typ, 1.20, 27]
  ss_lv_cold: [mos_ss, cap_wcs, res_wcs, 1.08, -40]
  ff_hv_hot:  [mos_ff, cap_bcs, res_bcs, 1.32, 85]
  ss_lv_hot:  [mos_ss, cap_wcs, res_wcs, 1.08, 85]
  ff_hv_cold: [mos_ff, cap_bcs, res_bcs, 1.32, -40]
  sf_lv_hot:  [mos_sf, cap_typ, res_typ, 1.08, 85]
  fs_lv_hot:  [mos_fs, cap_typ, res_typ, 1.08, 85]
  sf_hv_cold: [mos_sf, cap_typ, res_typ, 1.32, -40]
  fs_hv_cold: [mos_fs, cap_typ, res_typ, 1.32, -40]
  tt_lv_hot:  [mos_tt, cap_typ, res_typ, 1.08, 85]
  tt_hv_hot:  [mos_tt, cap_typ, res_typ, 1.32, 85]

# The schematic benches of amp, mux and ESD run at every corner above in `make sim`, `make` and
# `make test`. The post-layout benches (extracted netlists simulate 10-30x slower) and the channel's
# step run the typical corner and these two extremes; FULL=1 runs them at every corner too.
post_layout_corners: [typ, ss_lv_cold, ff_hv_hot]

rows:
  - id: supply
    block: channel
    figure: Supply voltage range over which every other row holds
    unit: V
    brief: {min: 1.08, max: 1.32}
    limit: {min: 1.08, max: 1.32}
    corners: [all]

  - id: amp_current
    block: amp
    figure: Amplifier supply current including the bias generator
    unit: uA
    brief: {max: 8.0}
    limit: {max: 8.0}
    corners: [all]

  - id: dc_gain
    block: amp
    figure: Open-loop DC gain (loop closed at DC for bias)
    unit: dB
    brief: {min: 90.0}
    limit: {min: 90.0}
    corners: [all]

  - id: phase_margin
    block: amp
    figure: Phase margin in unity-gain feedback over the class's CL range
    unit: deg
    brief: {min_typ: 60.0, min_corner: 50.0}
    limit: {min_typ: 60.0, min_corner: 50.0}
    corners: [all]

  - id: ugb_1nF
    block: amp
    figure: Unity-gain bandwidth of the loop gain at CL = 1 nF
    unit: MHz
    brief: {min: 0.2}
    limit: {min: 0.2}
    corners: [all]

  - id: settling_1pct
    block: amp
    figure: 1 % settling time of a 0.1 V step into 1 nF (rising and falling, the worse)
    unit: us
    brief: {max: 20.0}
    limit: {max: 20.0}
    corners: [all]

  - id: comp_cap
    block: amp
    figure: Total compensation capacitance (Cm + Cf + any other), counted from the netlist
    unit: pF
    brief: {max: 0.5}
    limit: {max: 0.5}
    corners: [typ]

  - id: cmrr_dc
    block: amp
    figure: Common-mode rejection ratio at DC
    unit: dB
    brief: {min: 80.0}
    limit: {min: 80.0}
    corners: [all]

  - id: offset_3sigma
    block: amp
    figure: Input offset, 3 sigma over 30 Monte Carlo mismatch runs (fixed seed)
    unit: mV
    brief: {max: 6.0}
    limit: {max: 6.0}
    corners: [typ]

  - id: amp_area
    block: amp
    figure: Amplifier area from the layout boundary (prBoundary)
    unit: um2
    brief: {max: 3000.0}
    limit: {max: 3000.0}
    corners: [typ]

  - id: mux_ron
    block: mux
    figure: Mux switch on-resistance at mid-rail (VDD/2), lowest supply
    unit: kOhm
    brief: {max: 5.0}
    limit: {max: 5.0}
    corners: [all]

  - id: mux_leak_85c
    block: mux
    figure: Sum of off-switch leakage seen by the selected line at 85 C
    unit: nA
    brief: {max: 1.0}
    limit: {max: 1.0}
    corners: [hot]

  - id: esd_cap
    block: esd
    figure: Capacitance added at the pad by the ESD cell over the signal range
    unit: pF
    brief: {max: 1.0}
    limit: {max: 1.0}
    corners: [all]

  - id: esd_clamp_10mA
    block: esd
    figure: Protected (core) node voltage above VDD with 10 mA injected at the pad (and below VSS for -10 mA)
    unit: V
    brief: {max: 1.0}
    limit: {max: 1.0}
    corners: [all]
