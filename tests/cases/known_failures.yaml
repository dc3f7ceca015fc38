# Spec rows that the shipped design does NOT meet today, each with its variant, block, view and the
# reason. The end-to-end test fails if a row fails that is not listed here, AND if a row listed here
# passes (so this list cannot hide anything or go stale). Every entry is reported in the issue note
# and in the datasheet with its corner and margin. Empty list = everything passes.
known_failures:
- variant: lowcap_mux4
  block: amp
  row: cmrr_dc
  view: schematic
  corners:
  - 'ss_lv_cold: 79.12 dB (margin -0.883)'
  - 'ff_hv_hot: 79.11 dB (margin -0.89)'
  reason: 'booster DA/G1 balance (GMB_BALANCE 1.5) centred between ss_lv_cold and ff_hv_hot; the null moves with corner and leaves 0.9 dB short at both ends'
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: 41.78 deg (margin -18.2)'
  reason: 'routed parasitics: the finger split now matches the schematic (with parasitic R shorted and C removed the extracted PM is within 1-4 deg of it); the rest is wiring C/R, net-by-net hunt in issue 6'
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'typ: 51.06 deg (margin -8.94)'
  - 'ff_hv_hot: 46.1 deg (margin -3.9)'
  reason: light-load resonance at node A (Rf*C_G1/gmb with C_A) and Rf-bypass leakage at hot; see issue 3 note
- variant: lowcap_mux4
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'ss_lv_cold: 38.09 us (margin -18.1)'
  reason: 'falling edge: node F rests above A where the floating Rf passes only nA; M2 saturated ~25 us'
- variant: lowcap_mux4
  block: channel
  row: supply
  view: extracted
  corners:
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
  - 'ss_lv_cold: 75.12 dB (margin -4.88)'
  - 'ff_hv_hot: 78.14 dB (margin -1.86)'
  reason: booster first-stage Vds imbalance (DA vs G1); the balance null moves with corner
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: 6.697 deg (margin -53.3)'
  reason: 'routed parasitics: the finger split now matches the schematic (with parasitic R shorted and C removed the extracted PM is within 1-4 deg of it); the rest is wiring C/R, net-by-net hunt in issue 6'
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'typ: 55.95 deg (margin -4.05)'
  - 'ff_hv_hot: 32.73 deg (margin -17.3)'
  reason: light-load resonance at node A (Rf*C_G1/gmb with C_A) and Rf-bypass leakage at hot; see issue 3 note
- variant: highcap_mux8
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'typ: 30.05 us (margin -10)'
  - 'ss_lv_cold: 33.63 us (margin -13.6)'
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
