# Spec rows that the shipped design does NOT meet today, each with its variant, block, view and the
# reason. The end-to-end test fails if a row fails that is not listed here, AND if a row listed here
# passes (so this list cannot hide anything or go stale). Every entry is reported in the issue note
# and in the datasheet with its corner and margin. Empty list = everything passes.
# Values: make test of session 11's tree (short form: typ, ss_lv_cold, ff_hv_hot).
known_failures:
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: 44.04 deg at 100 pF (margin -16.0)'
  reason: 'routed coupling between the loops'' high-impedance nets (whittle.extract.sensitivity, typ, 100 pF:
    44.0 deg as extracted, 66.4 with every coupling C removed, 59.8 with only the 0.74 fF BH-F Metal2 pair
    removed); holding the critical pairs in the router moved the coupling elsewhere (42.2 deg): issue 6'
- variant: lowcap_mux4
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'ff_hv_hot: 48.79 deg at 1 nF (margin -1.21)'
  reason: 'the booster zero drifts with the Rf replica at the fast-hot corner (Rf x I_rep / Vt 3.3 at ff_hv_hot
    .. 5.8 at ss_lv_cold) and the loop gain spreads 2.3x; docs/amp-search.md'
- variant: lowcap_mux4
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'ss_lv_cold: 22.70 us, falling edge (margin -2.70)'
  reason: 'a closed-loop pole-zero doublet at the booster zero (~10 kHz at ss_lv_cold, where Rf is largest)
    leaves a ~4 mV tail with a ~15 us time constant; docs/amp-search.md'
- variant: lowcap_mux4
  block: amp
  row: ugb_1nF
  view: schematic
  corners:
  - 'ss_lv_cold: 0.1979 MHz (margin -0.0021)'
  reason: 'loop-gain spread over corners (gm2 ro2 of M2 at low Vds, gma Rf); more GAMMA lifts the slow corners
    but costs the fast corners'' phase margin more (docs/amp-search.md)'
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
  reason: 'derived: fails at every corner where another row fails'
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: extracted
  corners:
  - 'typ: no valid PM at any CL of the class (the loop gain''s phase rises by 249-313 deg: right-half-plane
    poles; read naively it said 88-228 deg, which the checker used to pass)'
  reason: 'the extracted heavy-class amplifier is unstable: an internal loop (node A / booster, with the routed
    C on A, G1, F) has right-half-plane poles near 0.3 MHz; its 0.1 V step into 1 nF rings in a ~25 mVpp,
    ~17 us limit cycle (amp and channel benches); issue 6'
- variant: highcap_mux8
  block: amp
  row: settling_1pct
  view: extracted
  corners:
  - 'typ: not settled within the 40 us window (39.97 us, margin -19.97): limit cycle'
  reason: 'the same instability as the extracted phase_margin entry above'
- variant: highcap_mux8
  block: channel
  row: supply
  view: extracted
  corners:
  - 'typ: 1.2 V (margin +0.12)'
  reason: 'derived: fails at every corner where another row fails'
- variant: highcap_mux8
  block: amp
  row: phase_margin
  view: schematic
  corners:
  - 'ff_hv_hot: 46.97 deg at 10 nF (margin -3.03)'
  reason: 'the booster zero drifts with the Rf replica at the fast-hot corner while the heavy end needs it near
    the output pole; docs/amp-search.md'
- variant: highcap_mux8
  block: amp
  row: settling_1pct
  view: schematic
  corners:
  - 'ss_lv_cold: 23.62 us, falling edge (margin -3.62)'
  reason: 'a closed-loop pole-zero doublet at the booster zero (~10 kHz at ss_lv_cold) leaves a slow tail;
    docs/amp-search.md'
- variant: highcap_mux8
  block: channel
  row: supply
  view: schematic
  corners:
  - 'ff_hv_hot: 1.32 V (margin +0)'
  - 'ss_lv_cold: 1.08 V (margin +0)'
  reason: 'derived: fails at every corner where another row fails'
