# As bad_revised_no_reason.yaml, with a reason: loads.
table: chirmix-mixer
version: 1
frozen: 2026-12-16
supply_v: 1.0
frequencies:
  rf_hz: 2.4e9
  lo_hz: 2.39e9
  if_hz: 10.0e6
nominal:
  condition: tt_typ_typ_27C_1V
  code: 2
conditions:
  corners:
  - tt
  - ss
  - ff
  - sf
  - fs
  temps:
  - -40
  - 27
  - 85
  ci_corners:
  - tt
  - ss
  - ff
  mc_runs_signoff: 40
  mc_runs_ci: 8
rows:
- id: nf_dsb
  brief: DSB NF at most 15 dB.
  brief_figure: <= 15 dB
  quantity: double-sideband noise figure at 10 MHz IF, source 50 ohm per side, time-weighted
    frozen-LO .noise
  unit: dB
  limit:
    max: 16.0
  revised:
    from:
      max: 15.0
    reason: 'test: measured bench floor needs 1 dB more'
  over:
    corners: all
    temps: all
    mc: false
  bench: noise
- id: core_area
  brief: Core area at most 0.02 mm2.
  brief_figure: <= 0.02 mm2
  quantity: bounding box of the core inside its guard ring, from the layout
  unit: mm2
  limit:
    max: 0.02
  revised: null
  over:
    corners: none
    mc: false
  bench: layout
