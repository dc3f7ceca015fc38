# Spec rows that the shipped design does NOT meet today, each with its variant, block, view and the
# reason. The end-to-end test fails if a row fails that is not listed here, AND if a row listed here
# passes (so this list cannot hide anything or go stale). Every entry is reported in the issue note
# and in the datasheet with its corner and margin. Empty list = everything passes.
known_failures:
- variant: lowcap_mux4
  block: amp
  row: cmrr_dc
  view: extracted
  corners:
  - 'typ: 75.74 dB (margin -4.26)'
  reason: the DA/G1 balance shifts with the layout's finger split
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: 26.59 deg (margin -33.4)'
  reason: layout finger splits (narrow-width effect) and node capacitances on high-impedance nodes A/F
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'typ: 51.09 deg (margin -8.91)'
  - 'ff_hv_hot: 47.28 deg (margin -2.72)'
  reason: light-load resonance at node A (Rf*C_G1/gmb with C_A) and Rf-bypass leakage at hot; see issue 3 note
- variant: lowcap_mux4
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'typ: 21.44 us (margin -1.44)'
  - 'ss_lv_cold: 38.53 us (margin -18.5)'
  reason: 'falling edge: node F rests above A where the floating Rf passes only nA; M2 saturated ~25 us'
- variant: lowcap_mux4
  block: esd
  row: esd_clamp_10mA
  view: extracted
  corners:
  - 'ss_lv_cold: 1.051 V (margin -0.0505)'
  reason: single Via2-4 cuts on the PAD path (~141 Ohm PAD-CORE extracted) add ~0.25 V; needs via arrays
- variant: lowcap_mux4
  block: channel
  row: supply
  view: extracted
  corners:
  - 'ss_lv_cold: 1.08 V (margin +0)'
  - 'typ: 1.2 V (margin +0.12)'
  reason: 'derived: fails at every corner where another row fails'
- variant: lowcap_mux4
  block: channel
  row: supply
  view: schematic
  corners:
  - 'ff_hv_hot: 1.32 V (margin +0)'
  - 'ss_lv_cold: 1.08 V (margin +0)'
  - 'typ: 1.2 V (margin +0.12)'
  reason: 'derived: fails at every corner where another row fails'
- variant: highcap_mux8
  block: amp
  row: cmrr_dc
  view: schematic
  corners:
  - 'typ: 79.17 dB (margin -0.829)'
  - 'ss_lv_cold: 74.04 dB (margin -5.96)'
  reason: booster first-stage Vds imbalance (DA vs G1); the balance null moves with corner
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: -55.74 deg (margin -116)'
  reason: layout finger splits (narrow-width effect) and node capacitances on high-impedance nodes A/F
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'typ: 55.71 deg (margin -4.29)'
  - 'ff_hv_hot: 38.63 deg (margin -11.4)'
  reason: light-load resonance at node A (Rf*C_G1/gmb with C_A) and Rf-bypass leakage at hot; see issue 3 note
- variant: highcap_mux8
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'typ: 39.72 us (margin -19.7)'
  - 'ss_lv_cold: 34.8 us (margin -14.8)'
  reason: 'falling edge: node F rests above A where the floating Rf passes only nA; M2 saturated ~25 us'
- variant: highcap_mux8
  block: channel
  row: supply
  view: extracted
  corners:
  - 'typ: 1.2 V (margin +0.12)'
  reason: 'derived: fails at every corner where another row fails'
- variant: highcap_mux8
  block: channel
  row: supply
  view: schematic
  corners:
  - 'ff_hv_hot: 1.32 V (margin +0)'
  - 'ss_lv_cold: 1.08 V (margin +0)'
  - 'typ: 1.2 V (margin +0.12)'
  reason: 'derived: fails at every corner where another row fails'
