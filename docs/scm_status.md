# SCM mixer at schematic level: status

Measured with `make bench-ci` (`python -m chirmix.signoff --block scm --set ci`, then
`python -m chirmix.gate`): the CI short form at tt, ss, ff (27 C, 1.0 V) and an 8-seed Monte
Carlo at tt. The generated CI datasheet goes to build/reports/scm/; the committed
[reports/scm/datasheet.md](../reports/scm/datasheet.md) is the signoff one (`make signoff`).
This page says why the failing rows fail and what is expected to fix each. The failing items
are listed in `specs/open_rows.yaml`, the one open list (block, view, set, row, condition and
code, each with its measured value); the gate, given the run's id, fails on any failure that is
not listed there and on any listed item that no longer fails. Since issue 23 the NF row is the
brief's 15 dB again (18 dB before) and the core area is the block outline as docs/ports.md
defines it (before: the core's guard-ring box); figures on this page measured against the old
limits say so.

## Issue 23: the table as the brief wrote it, and the one open list

Runs: `python -m chirmix.signoff --block <scm|gilbert> --set ci [--view pex]` at commit 6344d3e
(the CI set: tt/ss/ff at 27 C, 8-run Monte Carlo on the schematic), judged by the table of
issue 23; every failing item with its value is in `specs/open_rows.yaml`. The running-LO noise
records are now the same on every run (chirmix/sim.py); the realisations differ from the
issue-16 runs. What changed in the verdicts:
- **NF at the brief's 15 dB** (18 dB before): the SCM fails at every CI condition (schematic
  22.80 / 22.83 / 22.47 dB at tt / ss / ff, the frozen-LO model, with the running LO 22.07 /
  21.95 / 22.22; post-layout 22.80 / **26.82** / 22.39 dB, where at ss the running LO holds the
  row against the model's 22.29 dB); the Gilbert cell meets it (schematic 10.70 / 11.16 /
  10.24 dB, post-layout 12.04 / 12.50 / 12.67 dB, at ff the running LO's 12.67 against the
  model's 11.60).
- **Core area as written** (the block outline, docs/ports.md): SCM 0.0269 mm2, Gilbert
  0.0579 mm2 against 0.02 mm2: both fail, in the layout and post-layout views (the guard-ring
  boxes the row held before: 0.00208 and 0.00222 mm2).
- The other failing CI figures agree with the list before issue 23 at the digits it kept
  (compared: gain error, IIP3, core current, post-layout gain delta of both blocks); the
  noise realisation touches only the NF rows.
- **The Gilbert cell's signoff set, rerun** (schematic; `python -m chirmix.signoff --block gilbert
  --set signoff` at commit d851d7a, 364 runs, 50.8 min on 4 shared cores; its first rerun since
  issues 15/16): the gain row fails high at 9 of 15 conditions and in 33 of 40 Monte Carlo runs
  (worst +1.57 dB at ss -40 C), IIP3 at all 15 (-5.58 to -6.64 dBm); NF passes everywhere (worst
  12.95 dB at tt 85 C), and so do the core current (1.90 mA worst, ff 85 C), the feedthrough
  (-42.3 dBc worst, MC run 36) and the calibrated offset (0.49 LSB worst). These items replace the
  stale ones in the open list; the SCM's signoff set has not been rerun (not_built
  `signoff_schematic_rerun`).

## Noise with the LO running (issue 16): what sets each block's NF (CI set, tt / ss / ff)

The 10 MHz model (every contributor's frozen output noise at 10 MHz, time-weighted) counted noise
that reaches the switches at 10 MHz as if the LO converted it. It does not: the running LO picks
pre-switch noise up at the sidebands of its odd harmonics, where the source and the DC blocks
shunt the input nodes. The frozen-LO model now takes every contributor's output through the
commutated node (SCM: G1; Gilbert: the quad's tail current) at m f_LO + f_IF, m = 1 ... 9, and
the rest at 10 MHz, and its stationary devices at their running operating point (docs/ports.md,
"DSB NF"). A transient with the LO running, every contributor >= 1 % a trnoise source sized from
the running operating point, checks it (79 periodogram bins per condition over 5-200 MHz, sd
0.49 dB). Figures: `python -m chirmix.signoff --block <scm|gilbert> --set ci [--view pex]`, the
Noise sections of reports/<block>/ci/datasheet.md. The running-LO figure of a condition is one
realisation: a rerun after a change to the tables moved single conditions by up to 1 dB
(within 2 sd), and the SCM schematic's transient sits 0.4-0.6 dB under its model in every run.
Until issue 23 the realisation also changed from run to run of the same deck (ngspice seeded
trnoise's pool from its process id, and equal-share contributors took the pool in hash order):
each run now has a PID namespace of its own and the order is by name (chirmix/sim.py).

| block, view | NF frozen-LO model | NF running-LO | 10 MHz model | row |
|---|---|---|---|---|
| SCM schematic | 22.80 / 22.83 / 22.47 dB | 22.44 / 22.27 / 21.92 dB | 24.98 / 25.13 / 24.58 dB | FAIL (15 dB) |
| SCM post-layout | 22.80 / 22.29 / 22.39 dB | 22.75 / **26.86** / 21.74 dB | 25.13 / 25.63 / 24.66 dB | FAIL (row 22.80 / 26.86 / 22.39) |
| Gilbert schematic | 10.70 / 11.16 / 10.24 dB | 10.08 / 11.78 / 10.70 dB | 18.69 / 18.42 / 19.15 dB | PASS |
| Gilbert post-layout | 12.04 / 12.50 / 11.60 dB | 11.80 / 12.67 / 12.49 dB | 20.18 / 20.10 / 20.47 dB | PASS |

Model and transient agree within 1 dB at every condition and view but one, where the row holds
the larger: the SCM post-layout at ss (below).

- **SCM post-layout at ss: the disagreement.** The running-LO transient gives 26.86 dB against
  the model's 22.29 dB (+4.6 dB, 9 sd). Run alone against its own part of the model, the
  post-switch group (the extracted core's TGs and M2 fingers first) is +5.3 dB off (an excess of
  2.4 times the whole model's output noise) and the pre-switch group with the source +22.5 dB
  (1.6 times): both are far off, the datasheet names the post-switch group (the larger excess).
  The cause is the LO drive, measured in the running operating point of the same condition
  (the offset bench's LO-running run): with the block's routed LO load at ss the LO and LOB
  nets swing only between 0.38 and 0.96 V (tt post-layout -0.02 to 1.01 V; ss schematic 0.06 to
  1.02 V) and the switch-gate nets LON_S/LOBN_S between -0.07 and 0.40 V (tt -0.40 to 0.43 V).
  The transmission gates never turn fully on or off, so the "off" mirror still conducts: the
  switches' own noise flows for most of the LO period, and M1's and the bias source's noise at
  the IF frequency (a third of the 10 MHz model's output noise) reaches the IF through the
  uneven, never-off pair. The frozen states have ideal LO levels and cannot see either. It is
  the cause of the post-layout IIP3 row at ss too (specs/open_rows.yaml): the fix is the LO
  drive for the routed load (buffers sized for it, or the LO routes shortened). For the model
  (not done): frozen states at the running LO levels, with the static part of the path through
  G1 separated from the commutated one.
- **SCM**: post-switch noise sets it. At tt the PMOS IF loads are 23 % of the running output
  noise (thermal; 2 x 11.7 %), the four TG PMOS channels 20 % (4 x 5.0 %), the M2 fingers and
  their flicker at 10 MHz most of the rest; the source is 0.5 % (its folding +0.58 dB). The
  pre-switch devices, about a third of the 10 MHz model's output noise (M1 thermal and flicker, the PMOS
  bias source), are under 0.1 % with the LO running: at RF the source shunts G1 through the DC
  block. Two corrections made the model agree with the transient: pre-switch noise at the
  harmonics' sidebands (-1.7 dB at tt), and the stationary devices at their running operating
  point (-0.5 dB: with the LO running the mirror and so the IF loads carry ~16 % less current
  than in the frozen states, the PMOS loads' V_GS is 28 mV smaller; their thermal PSD x 0.75,
  flicker x 0.56; M1 x 0.82). Before the second correction the transient sat 1.2-1.7 dB under
  the model (an 800 ns record, 157 bins, at tt). Fix for the row: issue 17 (a lower input
  impedance, quieter IF loads and switches).
- **Gilbert**: 71 % of its 10 MHz output noise was the gate-bias rppd (XRBNP/N, XRBPP/P), which
  reach the IF 38 dB lower with the LO running (the 50 ohm source and the DC blocks shunt the
  gates at RF); with the LO running the transconductor NMOS thermal noise (2 x 11 %), the quad's
  flicker at 10 MHz (4 x 5 %) and channel noise, the loads and the source (8.5 %, folding
  +0.18 dB) set it. It meets the NF row with 6.8 dB margin on the schematic and 5.5 dB after
  layout; its NF rows left specs/open_rows.yaml.
- The source resistors of the frozen benches were at 317 K, not 290 K (ngspice read the
  instance parameter temp=16.85 as an offset): they now use dtemp; the source's own share of
  the output noise is small in both blocks, so no earlier figure moved by more than 0.05 dB.

## Measurements corrected (issue 15): what the CI set now says (tt / ss / ff, 27 C, 1.0 V)

Reproduce: `python -m chirmix.signoff --block scm --set ci` then `python -m chirmix.gate --block
scm --set ci` (and `--view pex` for the post-layout column); the datasheet goes to
build/reports/scm/datasheet.md (a copy of this run: [reports/scm/ci/datasheet.md](../reports/scm/ci/datasheet.md)).
Definitions in docs/ports.md. Everything below this section that was measured before issue 15
used the earlier tau_sw (the ratio of the M2 drain currents, an artefact: ~T_LO/2 at every
corner) and, for IIP3, one two-tone level with 5 MHz spacing and a short settle; those figures
are history, not the state.

| figure (nominal code 2) | tt | ss | ff |
|---|---|---|---|
| tau_sw, M2 gate edge (rise / fall) | 74.4 ps (61.5 / 87.3) | 97.4 ps (86.8 / 108.0) | 61.7 ps (50.9 / 72.5) |
| tau_sw, conduction (Id(Vg) of M2) | 24.6 ps | 22.2 ps | 23.6 ps |
| CCG (per RF-pin current, the row's) | -8.12 dB | -8.29 dB | -7.99 dB |
| formula 2a/pi sinc (gate-edge tau) | -4.38 dB | -4.71 dB | -4.24 dB |
| gain error (the row) | **-3.74 dB** | **-3.57 dB** | **-3.75 dB** |
| transducer current gain (per Norton short-circuit current) | -30.60 dB | -31.21 dB | -29.72 dB |
| voltage conversion gain into the IF load | +4.28 dB | +3.91 dB | +4.77 dB |
| Z_in per side, S11 (50 ohm) | 489 - j390 ohm, -1.09 dB | 500 - j432 ohm, -0.99 dB | 463 - j329 ohm, -1.24 dB |
| G1 node with the LO running: G, C, pole | 1.34 mS, 64.7 fF, 3.29 GHz | 1.22 mS, 64.7 fF, 2.99 GHz | 1.54 mS, 64.7 fF, 3.80 GHz |
| IIP3 at -30 / -20 dBm per tone (IM3 slope) | +0.96 / +0.85 dBm (3.01) | +0.46 / +0.30 dBm (3.01) | +1.49 / +1.37 dBm (3.01) |
| core current, RF off, worst code (7) | 1.597 mA | 1.262 mA | 1.942 mA |
| 2 f_LO common mode at the IF pins | 9.9 mV | 18.2 mV | 7.7 mV |
| DSB NF (frozen-LO model, conduction tau as transition weight) | 24.98 dB | 25.13 dB | 24.58 dB |

LO feedthrough over the 8 MC runs at tt: median -46.8 dBc (the row's typical), worst -40.3 dBc
(run 1); the corner values of the symmetric netlist (-135 to -149 dBc) are the simulator's
floor. Codes 0 and 7 at tt: gain error -3.21 and -4.73 dB (tau_sw 73.6 and 76.4 ps).

**The gain row fails by ~3.7 dB at every condition and code**: it had passed (+0.30 dB at tt)
only because tau_sw was read off the displacement spikes on the M2 drain currents and came out
near T_LO/2, where the formula's sinc is -4 dB. With the gate edge the formula is -4.4 dB at
a = 1 and CCG is -8.1 dB: the mirror copies ~4 dB less than the formula asks, because at
2.4 GHz the M1 diode node G1 (1.34 mS in parallel with 65 fF, pole 3.3 GHz with the LO running)
passes part of the pin current into its capacitance, not the diode. Even the conduction
tau_sw (a formula 0.4 dB higher) leaves -4.1 dB. The row stays open with this cause
(specs/open_rows.yaml); the fix is a G1 node with more conductance per fF (issue 17).

**Post-layout (CI set, own extraction with the block wiring):** CCG -11.24 / -12.23 / -10.63
dB (delta -3.13 / -3.95 / -2.64 dB, the open row), gain error -6.36 / -6.28 / -6.02 dB with the
gate edge measured on the extracted G2 nets (107 / 154 / 91 ps: the routed LO nets slow the TGs;
conduction 34 / 25 / 31 ps), IIP3 +0.88 / -4.86 / +1.54 dBm (IM3 slope 3.00 / 2.87 / 3.00),
worst-code current 1.73 / 0.97 / 2.08 mA (ff fails: new open row), NF 25.1 / 25.6 / 24.7 dB.
The G1 node carries 125 fF (pole 1.7 GHz) against 65 fF on the schematic. On the source's
reference the layout costs much less than the row says: the transducer gain moves -0.37 /
-1.32 / -0.29 dB (-30.97 / -32.53 / -30.01 dB), because the extra G1 C also draws more pin
current, which the row's per-pin CCG divides by (the independent re-measurement found -0.37 dB
too). The row's definition is fixed and stays.

**Against an independent re-measurement** (issue 15's text: its own benches, tt, code 2): gate
edge 73 / 96 / 60 ps (here 74.4 / 97.4 / 61.7), conduction ~22 ps (24.6), gain error ~-3.8 dB
(-3.74), transducer gain -30.8 dB (-30.60), G1 pole ~3.2 GHz running (3.29), 2 f_LO common mode
9.8 mV (9.9), worst-code current 1.60 mA (1.597). The Gilbert cell likewise: 2 f_LO common mode
72 mV (71.8); transducer gain -20.7 dB at -20 dBm per tone, where the cell is 0.9 dB into
compression (fundamental slope 0.92), against -19.79 dB here at -30 dBm. The measurement code
itself is held by known answers (tests/test_known_answer.py): an ideal commutator with a
trapezoidal LO (tau_sw within 0.1 ps of the drawn edge, CCG within 0.03 dB of 2a/pi sinc), a
cubic (IIP3 within 0.1 dB of its analytic +5 dBm), Z_in, pole, transducer and voltage gain of an
RC input within 1 %, and the planted swaps and the half-gain copy.

**What changed in the benches** (chirmix/benches/gain.py, switching.py, signoff.py): the two-tone
plan (2.400 / 2.415 GHz: IM3 at 5 and 40 MHz, clear of every second-order product; with 5 MHz
spacing both IM3 bins sat on one, and the extracted SCM's IM3 slope bent to 2.3-2.8 at ss/ff);
the two-tone record 130 ns after the tones start (the IF pole's ringing leaked into the IM3
bins 30 ns after); the nominal code's gain point is the -30 dBm two-tone run (the lower IIP3
level); the core current at the worst code with RF off; the feedthrough typical from the MC
median; NF's transition weight from the conduction tau_sw (issue 16 replaces the NF model).

## Before issue 15 (the earlier tau_sw; history)

**6 of 8 schematic rows pass**: IF frequency, core current (1.24 mA typical at a = 1, 1.92 mA
worst at ff and the top code), trim monotonic (tt/ss/ff and 8 MC runs, smallest step 0.80 dB),
IIP3 (+0.85 dBm typical, +0.28 dBm worst at ss), LO feedthrough (-40.7 dBc worst MC run, 12 MHz
IF pole), calibrated offset (0.53 LSB worst).

| row | result | cause | fix to try |
|---|---|---|---|
| nf_dsb | 24.3 dB tt, 24.4 ss, 23.8 ff against 18 dB | hand bound: the M2 drain noise alone, against the source noise it copies, is gamma / (gm1 RS) = 1 / (1.26 mS x 50 ohm) = 16 (12 dB) before the LO halves the time each M2 carries signal; the 50 ohm-per-side source delivers ~7 % of its current to the ~800 ohm diode input; the output noise of M2 and of the PMOS IF loads (gm/Id 10, needed for headroom) then sets F. The hand model (17.8 dB) under-counts the PMOS-load noise and the transfer at 2.4 GHz | PMOS loads in strong inversion (lower gm) with the headroom that frees; larger R_L; a lower input impedance (more M1 current is barred by the 2 mA row). The table is not changed after milestone 1 |
| gain_error at code 0 | -1.13 dB at ss, +1.02 dB at ff | tau_sw is close to T_LO/2 (180 ps at ss code 0 to 237 ps at ff; T_LO/2 = 209 ps), where 20 log(sinc(pi f_LO tau_sw)) moves by about 0.04 dB per ps. Over tt/ss/ff the measured CCG at code 0 moves only -13.9 ... -13.4 dB, the formula -14.4 ... -12.8 dB: the switching edge is no longer a short trapezoid edge, so the formula's reference moves more than the gain does | faster M2 gate edges so that tau_sw << T_LO/2 (the M2 gate node is charged through the M1 diode, tau ~ C_gate(all fingers) / gm1): a smaller M2 unit gate area, or code selection in the gate path so unused fingers leave the switched bus |

Design history in this issue (each step measured with the same bench set):
1. TG with the PMOS body at VDD: M2 gate never reached Vgs1 (body effect); body tied to the
   switch source.
2. Coded PMOS IF loads: the IF common mode ran to the rail whenever the switched M2 current fell
   short of the load; replaced by one PMOS per side under CMFB (R_L midpoint against a Vgs1
   replica).
3. The kit's MOS model is valid to W = 10 um per finger: every device now has NG = ceil(W/5 um).
4. At ss the switch did not turn on at all (CCG 30 dB low): the PMOS switch gates are now driven
   below ground (cmim coupling, cross-coupled PMOS clamp at ~0.43 V, swing 0.88 V).
5. The start-up of the beta-multiplier injected current (its sense device was below threshold);
   fixed, and the reference pair moved into weak inversion: I_B spread ss/tt/ff 165/183/219 uA;
   then the reference raised ~10 % (r_beta 4.0 -> 3.6 kOhm), which brought IIP3 at ss above 0 dBm.

The noise model is cross-checked by a transient with trnoise source noise (datasheet, Noise):
at tt the two NF figures agree within 0.1 dB, so the 24.7 dB is not an artefact of the
frozen-LO model.

Not yet done for issue 3: temperatures -40/85 C and sf/fs (the signoff set) have not been run;
the bench rows as a CI gate.

## Signoff set (`make signoff`: 5 MOS corners with their res/cap pairs x -40/27/85 C at 1.0 V, 40-run Monte Carlo at tt over every code; 705 ngspice runs; rerun in issue 6 on the committed design: 116.9 min wall on 5 cores shared with CI rehearsals)

2 of 8 schematic rows pass in the issue-6 rerun (IF frequency; trim monotonic: smallest step 0.80 dB over all 40 MC runs). The calibrated offset now fails in one run of 40: 1.03 LSB (MC run 9; the next worst 0.78), where the earlier signoff run had 0.81 LSB worst: the code is chosen from a frozen-LO DC sweep of the DAC, whose step differs from the running-LO one, so the chosen code can miss by one. Fix (committed after this run, in CI and the next signoff): where the running-LO residual is over half an LSB, the neighbour code on its other side is tried with the LO running and the smaller residual kept (chirmix.signoff, offset.neighbour_code). The layout view passed then on the guard-ring box (0.00208 mm2, DRC 0, LVS match); by the written definition (the block outline, issue 23) the core area is 0.0269 mm2 and fails. Failing, with the fix expected for each:

| row | worst (condition) | other failing conditions | cause | fix to try |
|---|---|---|---|---|
| core_current | 2.28 mA (ff 85 C, code 7; limit 2 mA) | ff 85 C codes 5, 6 (2.05, 2.17 mA) | the beta-multiplier reference (rppd) rises at ff and hot; the M2 current scales with a, so the top codes cross 2 mA. Code 7 (a = 2.25) is above the brief's a range (0.5 ... 2), code 6 (a = 2) also fails | a reference with less ff/hot rise (rppd with a PTAT/CTAT mix, or trimming the reference), or budget the top code at 90 % instead of 95 % of 2 mA |
| gain_error | -2.38 dB (ss -40 C, code 0) | ss -40 C every code (-1.08 ... -2.38 dB); ss 27 C code 0; ff -40/27 C code 0 (+1.02); ss/sf/fs/tt 85 C code 7 (-1.09 ... -1.58); one MC run code 7 (-1.13) | ss cold: the TG and the M2 gate node are slow (Vth high), CCG drops while tau_sw is measured on the branch currents; low codes: tau_sw near T_LO/2 (above); code 7 hot: M2 near the edge of saturation at the IF common mode | stronger TG switches and LO drive at ss cold (or a body-biased switch), M2 headroom at the top code |
| iip3 | -1.48 dBm (ss -40 C; limit 0 dBm) | - | headroom at the slow cold corner: the M1 diode's Vgs rises and the PMOS bias source leaves saturation first | lower M1 gm/Id (less Vgs rise) or a cascode-free bias with more Vds margin |
| nf_dsb | 25.3 dB (fs 85 C; limit 18 dB) | every corner and temperature (22.6 ... 25.3 dB) | as above | as above |
| lo_if_feedthrough | -38.0 dBc (MC run 17; limit -40 dBc; issue-6 rerun) | none other (next worst -40.4 dBc, run 1) | mismatch between the four mirrors lets the LO fundamental and its products through the 12 MHz IF pole | a second IF pole (the LO is 240 times the IF, so a second-order roll-off adds ~40 dB at f_LO for little loss at 10 MHz); larger M2 and switch area for matching |

Since issue 23 these signoff failures are items of the one open list (`specs/open_rows.yaml`, set `signoff`, taken item by item from the stale signoff datasheets; the NF items against 15 dB), gated by `make signoff` (the gate after each signoff run). Before, the list held only the CI conditions and these stood here, not gated.

## Post-layout (issue 6): the extracted core inside the schematic rest of the block

Reproduce: `make bench-ci` (schematic CI set and its gate, then
`python -m chirmix.signoff --block scm --set ci --view pex` and
`python -m chirmix.gate --block scm --set ci --view pex`); the kpex column with
`make kpex` and `python -m chirmix.signoff --block scm --set ci --view pex --variant kpex`.
The datasheet (build/reports/scm/datasheet.md for the CI set, reports/scm/datasheet.md for the
signoff set) gains the section "Post-layout: schematic | own extraction | kpex".

What runs: every bench (two-tone, gain, DC trim ratios, frozen-LO noise, DC margins, offset and
its calibration) on `chirmix.blocks_pex.scm_pex_block(variant)`: the laid-out core (M1 units and
source switches, the four mirrors' M2 fingers, TGs and pull-downs; kit LVS-matched) extracted and
put in place of XA..XD and M1/MS1 in the xschem netlist, with the block's wiring outside the
core on the top-level nets (chirmix.block_wiring; section "The block's wiring" below). CI short form: tt/ss/ff at the nominal
code, DC ratios for the trim, no Monte Carlo (the table's `mc_runs_ci_pex: 0` and its reason);
33 runs, ~5 min on 6 cores. `make signoff` runs the own extraction over the whole signoff set
(every corner, temperature, code and the 40-run MC; the schematic results of the same set give
tau_sw and the reference CCG per condition and code) and kpex over the CI conditions against the
signoff schematic results. Not run yet in this form: the signoff set post-layout (about 1.6
times the schematic's 70 min on 8 cores). The committed signoff datasheets (reports/scm and
reports/gilbert) and the post-layout columns of reports/comparison.md predate the block wiring
and the negative shifter's 160 fF (their post-layout figures are the core, or the Gilbert
rows, alone); the block-view CI figures are in this page, specs/open_rows.yaml and the
comparison notes until `make signoff` is rerun.

### Track change in the core (committed)
The first extraction (issue 6, before this change) failed IIP3 at every CI corner (-1.71 dBm
tt, -4.42 ss), the calibrated offset at ss (2.07 LSB) and came within 2 dB of the feedthrough
limit (-42 dBc). Attribution at tt code 2 with `chirmix.blocks_pex.stripped` (the extracted
devices with only a chosen part of the parasitics): devices alone reproduce the schematic
(CCG -8.175 dB, IIP3 +0.85 dBm, feedthrough -79 dBc); wire R alone +0.05 dB / +0.04 dB; the
extracted C alone -9.51 dB / -1.75 dBm / -43.8 dBc. C per net group alone (two-tone,
-20 dBm): on the LO nets IIP3 -0.59 dBm, feedthrough -41.1 dBc, supply +0.13 mA; on the
mirror-internal nodes (G2, source-switch nodes) IIP3 -1.86 dBm, CCG -0.82 dB; on G1P/G1N CCG
-0.70 dB; IF, VDD, VSS nets each < 0.35 dB. The LON_S track lay next to G2X and the two G2
tracks next to each other, so the LO coupled straight into the switched mirror gates. The upper
track band now reads LO, LOB, LOBN_S, LON_S, -, VDD, -, G2X, -, G2Y, -, G1, -, C0..C2 (- an empty
slot): VDD shields the gates from the LO tracks. Core 0.00185 -> 0.00208 mm2, block 0.0264 ->
0.0269 mm2; DRC 0, LVS match; core, block and extraction tests pass.

CI short form after the change, own | kpex 2.5D (schematic in brackets):

| row | own | kpex | schematic | limit |
|---|---|---|---|---|
| CCG delta tt / ss / ff (code 2) | -1.17 / -1.87 / -0.83 dB | -1.31 / -2.08 / -0.96 dB | 0 | +-0.5 dB |
| IIP3 tt / ss / ff | +0.24 / -2.45 / +1.23 dBm | +0.28 / -3.24 / +1.19 dBm | +0.85 / +0.28 / +1.45 dBm | >= 0 dBm |
| LO-IF feedthrough, worst | -58.3 dBc | -58.6 dBc | -86.9 dBc typ (-40.4 worst MC) | <= -40 dBc |
| offset after calibration, worst | 0.62 LSB | 0.66 LSB | 0.47 LSB | <= 1 LSB |
| gain error, worst | -2.59 dB (ss) | -2.79 dB (ss) | -1.13 dB (ss code 0) | +-1 dB |
| DSB NF tt | 24.7 dB | 24.9 dB | 24.3 dB | <= 18 dB |
| core current, worst run | 1.55 mA | 1.55 mA | 1.92 mA (ff code 7) | <= 2 mA |

Before the change (same benches, own | kpex): CCG delta tt -1.25 | -1.37 dB, ss -2.11 | -2.84 dB;
IIP3 tt -1.71 | -1.70 dBm; feedthrough -42.0 | -43.4 dBc; calibrated offset 2.07 | 2.47 LSB.
The two extractions agree on every row's verdict before and after; kpex (C only, with the
layout's S/D areas) loses 0.1-0.2 dB more gain than our R+C. Total C per named net agrees within
16 % (most within 8 %; `python -m chirmix.extract.kpex_peer`).

### Gate tracks next to the devices (committed, issue 6)
The extracted C of the gate nets was mostly Metal1 column and Metal2 track, not device: G1P
11.8 fF and each G2 node 10.6 fF, against ~14 fF of M2 gate C per G2 node. The upper band now
reads, from the devices up, G2X, -, G2Y, -, G1, -, VDD, -, C0, C1, C2, -, LO, LOB, LOBN_S, LON_S:
the gate columns are the shortest, VDD and the static code tracks still separate the gate
tracks from the LO tracks. The TG columns to the LO tracks now pass the gate landings, so a
landing next to another net's column is drawn flush with its own column on that side
(scm_core._landing_x). Extracted: G1P 10.1 fF, G2 nodes 7.5 fF. Core area unchanged
(0.00208 mm2, the guard-ring box; the block outline, the row's measure since issue 23, is 0.0269 mm2); core and block DRC 0, LVS match.

CI short form, before -> after (`python -m chirmix.signoff --block scm --set ci --view pex
[--variant kpex]`); own extraction, kpex 2.5D after the change in the last column:

| row | own before | own after | kpex after | limit |
|---|---|---|---|---|
| CCG delta tt / ss / ff (code 2) | -1.17 / -1.87 / -0.83 dB | -0.72 / -1.27 / -0.51 dB | -0.85 / -1.32 / -0.63 dB | +-0.5 dB |
| IIP3 tt / ss | +0.24 / -2.45 dBm | +0.64 / -1.30 dBm | +0.55 / -2.81 dBm | >= 0 dBm |
| LO-IF feedthrough, worst | -58.3 dBc | -60.0 dBc | -69.8 dBc | <= -40 dBc |
| gain error, worst | -2.59 dB (ss) | -1.98 dB (ss) | -2.04 dB (ss) | +-1 dB |
| calibrated offset, worst | 0.62 LSB | 0.48 LSB | 0.28 LSB | <= 1 LSB |

The two extractions agree on every row's pass or fail; kpex (C only, with the layout's S/D
areas) again loses 0.05-0.13 dB more gain than our R+C.

Why the gate C costs gain (schematic, tt, code 2, `build/exp`-style edits of the netlist): +7 fF
on each G2 node -0.52 dB, +10 fF on G1 -0.47 dB, a TG of twice the width -0.90 dB. Each LO half
period a TG connects a G2 node that its pull-down emptied to G1: C_G2 is a switched-capacitor
load of about 1 / (C_G2 2 f_LO) on the M1 diode node (1/gm1 ~ 800 ohm), so a stronger TG does
not help and the only levers are less C on G2/G1 or a smaller G2 swing. (Superseded by the
frozen-LO measurement below, "Static RF path": the loss is there without any switched charge;
the switched-capacitor load, 2 f_LO C_G2 ~ 36 uS per 7.5 fF against ~1.5 mS, is too small to
give it.)

What else was measured this session (tt, code 2, one tone; not committed as design changes):
- Band order variants after the reorder (G1 first; or two empty slots each side of G1): CCG
  delta -0.720 / -0.722 dB against -0.718 dB. Which slot a gate track takes no longer matters;
  what is left is structural (track length, columns, unit rows).
- Sensitivity is about linear in the added C and does not come from one pole: on the
  schematic, -20 fF on G1 gives +0.87 dB, +10 fF -0.47 dB (~0.045 dB/fF). A bias PMOS of half
  the width at L = 0.13 um (less drain C on G1) leaves it at -0.52 dB per 10 fF.
- G2 pull-down to a bench voltage V_off instead of VSS (an ideal source in the experiment):
  the G2 sensitivity per 7 fF goes -0.52 (0 V), -0.41 (0.05 V), -0.27 (0.1 V), -0.07 (0.15 V)
  dB at tt and changes sign at 0.2 V, but CCG rises above the formula: gain error +1.08 dB at
  0.1 V, +1.43 dB at 0.2 V (limit +-1 dB), and G1's sensitivity is unchanged. Not taken: it
  trades the post-layout row for the gain-error row.
- Halving the gate tracks (two unit rows per side around one gate band) is worth ~0.2 dB by
  these sensitivities (G1 track 4.2 fF, each G2 track 2.5 fF): not enough alone for ss
  (-1.27 dB), so it was not drawn.

### Static RF path: the loss is linear, not switched charge (measured, issue 6)
`python -m chirmix.rfpath` (chirmix/benches/rfpath.py; reports/scm/rfpath.md) runs an AC
analysis at 2.400 GHz with the LO frozen high, so no gate charge is switched, on the schematic
and on the extracted core, and the schematic again with C added on the gate nets; the gate nets
of the extraction are found through the LVS cross-reference (the G2 nodes carry no label).

| corner | static delta pex - sch | predicted from the gate-net C | running-LO delta (CI bench) |
|---|---|---|---|
| tt | -0.77 dB | -0.85 dB | -0.72 dB |
| ss | -0.86 dB | -0.94 dB | -1.27 dB |
| ff | -0.65 dB | -0.71 dB | -0.51 dB |

So at tt and ff the whole post-layout loss is already there with the LO frozen, and at ss two
thirds of it: the cause is the RF pole of the M1 diode node, not the charge the TGs switch. The
G1 node is G ~1.5 mS in parallel with ~66 fF (pole 3.3-4.1 GHz, 1.5 x f_RF; the PMOS bias
source's drain is about half of that C: 64 -> 32 fF with it replaced by an ideal source, single-
ended drive at tt), and the on mirror's G2 node hangs on it through the TG. Each fF of wiring
costs 0.035-0.045 dB on G1 and 0.054-0.073 dB on G2 (more on G2: the TG resistance in series).
The extraction's gate nets (G1 9.9 fF, G2 6.1-7.5 fF; the largest shares to VSS ~2.6 fF, VDD
1.9 fF and the other G2 node 1.1-1.8 fF) predict the static delta within 0.1 dB, held by
tests/test_pex_benches.py. The earlier reading of the loss as switched gate charge (the
V_off experiment above) explains at most the ss excess.

What the row needs: at ss the static part alone allows 53 % of today's gate-net C (G1 <= 5.3 fF,
each G2 <= 3.6 fF), and the running LO asks for less. Schematic levers, predicted ss static
delta with today's C (`build/exp`-style design overrides, same bench): PMOS bias at L = 0.13 um
(C 66 -> 46 fF but G falls with the current) -0.92 dB; M1 gm/Id 8 -0.88; gm/Id 10 -0.78; gm/Id 10
with a TG of twice the width -0.69 (but gm/Id 10 takes the running-LO gain error at ss to
-3.2 dB); a TG of half the width -1.13. None reaches -0.5 dB alone, and halving the gate tracks
(~0.2 dB) does not either: the fix is a core floorplan whose gate nets do not span the 45 um row
(each mirror's fingers and its TG close together, G1 short), with the node conductance raised.

### The block's wiring outside the core (measured, issue 6)
Until this change the post-layout benches ran the extracted core inside the schematic of the
rest of the block, so the nets that leave the core (G1 from the DC block and the bias source, the
LO nets from the buffers and the negative shifter, IF to the loads) were ideal wires.
`chirmix.block_wiring` extracts the whole laid-out block (kit LVS matched) and the core alone
with our own extraction and puts the difference, per pair of top-level nets, on those nets (a net
inside another subcircuit goes to VSS, pairs with a core-internal net stay the core's); this is
now the post-layout view of the CI and signoff benches (`scm_pex_block()`; the core alone with
`wiring=False`). The Gilbert cell gets the same (its three rows' extraction subtracted).

What it adds to the SCM: ~47 fF on each RF input node (the 2 pF DC block's plates ~31 fF, to
substrate and to VDD and the bias source node of the input-bias cell drawn under the cap; the G1
route ~16 fF) and 13-18 fF on each LO net (with the 80 fF shifter's plates; 18-24 fF with the 160 fF ones). Split at ss, code 2, -20 dBm one tone, CCG against the
schematic's -8.31 dB (`build/exp`-style runs of the same gain bench with only part of the
wiring): core alone -9.58, plus the input-node wiring -12.21, plus the LO-net wiring -13.19, all
of it -15.68 dB. The LO part is the negative shifter: LON_S/LOBN_S are driven below ground
through an 80 fF cmim each, and ~18 fF of routing on them divided the swing that turns the TGs'
PMOS on. Coupling C 80 -> 160 -> 240 fF: post-layout delta at ss -7.36 -> -3.89 -> -3.53 dB,
schematic CCG unchanged (-8.31 / -8.32 / -8.33 dB). Taken: 160 fF (design/scm.yaml; block DRC 0,
LVS match). The static RF path of both views is in reports/scm/rfpath.md: -2.87 dB tt with the
block wiring against -0.77 dB for the core alone, predicted from the gate-net C within 0.2 dB.

The DC blocks were redrawn with their Metal5 bottom plate on the RF pin and the top plate on
G1 (schematic XCB flipped to match; block DRC 0, LVS match): that moves the plate's substrate C
from G1 (56.3 -> 26.2 fF on G1P besides the plate overlap) to the 50 ohm-driven pin, which keeps
substrate noise off the diode node, but the gain does not change: at 2.4 GHz the 2 pF block is
33 ohm and its two plates are one node. What would help the input node: a smaller DC block (1 pF
is still 66 ohm against the ~550 ohm node), no metal under its plates, and the DC block and the
bias source placed against the core's G1 pins.

### Still open (specs/open_rows.yaml, pex view; the CI gate holds them strictly)
CI short form on the post-layout view with the block wiring (`python -m chirmix.signoff --block
scm --set ci --view pex`, this change): CCG delta -3.13 dB tt, -3.83 ss, -2.64 ff; gain error
-2.79 / -4.44 / -1.67 dB; IIP3 +0.52 / -6.07 / +1.09 dBm; NF 24.4 / 24.6 / 24.0 dB; feedthrough
-60.7 dBc worst; calibrated offset 0.10 LSB worst; core current 1.71 mA worst. The core alone
gave -0.72 / -1.27 / -0.51 dB (below).
- postlayout_gain_delta: with the block wiring the RF input node (~47 fF more) and, at ss, the
  LO nets dominate (section above); the core alone: -0.72 dB at tt, -1.27 ss, -0.51 ff (after
  the reorder above). Cause: the static RF path (section above), not switched charge. What is
  left on each G2 node is ~2.5 fF of 45 um Metal2 track, ~2.3 fF of Metal1 columns and ~2 fF
  inside the unit rows; the row allows about half of it. Next: the input node's wiring (a
  smaller DC block, nothing under its plates, DC block and bias source against the core's G1
  pins), a core floorplan with short gate nets and a higher G1 node conductance (sections
  above); the scaling measurement below was taken before the reorder.
  Earlier measurement (before the reorder): scaling the extracted capacitance of
  the gate nets alone in the post-layout netlist (tt, code 2; every other parasitic kept) gives
  a CCG delta of -0.75 dB with G1 x0.3, -0.54 dB with the four G2 nodes x0.3, -0.49 dB with
  G1 and G2 x0.5 and -0.26 dB with both x0.3.
- gain_error at tt, ss, ff: the same loss against the formula with the schematic's tau_sw.
- iip3 at ss (-6.07 dBm; the core alone -1.30 with the 80 fF shifter): the LO nets' block
  wiring. Split at ss, code 2, two tones at -20 dBm: core alone -0.38 dBm, plus the input
  node's wiring -0.32, plus the LO nets' wiring -5.79, all of it -6.07 dBm. The shifter's
  coupling C alone does not restore it (240 fF -5.29, 320 fF -3.96 dBm): the LO buffers and the
  shifter need sizing for the routed load, or the LO routes shortening.
- nf_dsb: the schematic's cause; the post-layout gain moves it by < 0.3 dB.
