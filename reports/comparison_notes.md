## On the corrected measurements (issue 15)

The tables above are now the blocks' **CI sets** (tt/ss/ff at 27 C, 8-run Monte Carlo on the
schematic; the post-layout columns without Monte Carlo), re-measured with the physical tau_sw,
the gain on one reference, the two-level IIP3 and the worst-code core current
(docs/ports.md). The signoff sets behind earlier versions of this page used the withdrawn
tau_sw and have not been rerun (`make signoff`, ~3 h here); the paragraphs after this section
are kept as the reasoning of that time and are marked where the new figures overturn them.

- **Source-referred gain.** The transducer current gain (IF current per Norton short-circuit
  current of the 50 ohm-per-side source) is **-30.6 dB for the SCM and -19.8 dB for the Gilbert
  cell** at tt (-31.2 / -20.4 dB at ss, -29.7 / -19.3 dB at ff): the Gilbert cell turns 11 dB
  more of what the source offers into IF current. Into their own IF loads the voltage gains are
  +4.3 dB (SCM) and +7.7 dB (Gilbert). Neither input is matched: the SCM's pin is 489 - j390
  ohm (S11 -1.1 dB), the Gilbert cell's 349 - j1316 ohm (S11 -0.16 dB). The gain row's CCG
  divides by a different current in each block (SCM: the pin current; Gilbert: the quad's tail
  current) and cannot compare them.
- **Post-layout, on the source-referred gain.** The layout costs the SCM -0.37 / -1.32 / -0.29
  dB of transducer gain (tt/ss/ff) and the Gilbert cell -2.15 / -2.21 / -2.13 dB, the opposite
  of what the post-layout gain row says (SCM CCG delta -3.1 / -3.9 / -2.6 dB, Gilbert -0.49 /
  -0.48 / -0.54 dB). The row divides by each block's own RF current: the SCM's extracted G1
  node (125 fF with the block wiring, pole 1.7 GHz) draws more pin current, so less of the pin
  current is copied while about as much of the source's reaches the IF; the Gilbert cell's
  wiring C on its RF pins and gates lowers the gate voltage the source develops, and its tail
  current with it, which the row's per-tail CCG does not see. The row's definition is fixed
  (specs/mixer.yaml) and stays; this is why the comparison is made on the transducer gain.
- **The gain row.** The SCM misses it by 3.6-3.8 dB at a = 1 at every condition (-3.2 dB at
  code 0, -4.9 dB at code 7): its pass was an artefact of the earlier tau_sw. The cause is the
  M1 diode node at 2.4 GHz (1.34 mS in parallel with 65 fF, pole 3.3 GHz with the LO running).
  The Gilbert cell fails it on the high side at tt and ss (+1.05 / +1.36 dB): its passive sine
  LO has a gate edge of 155 ps at every corner, while its pairs conduct over 67-73 ps of it;
  with the conduction tau_sw its error would be -0.6 dB. Post-layout the Gilbert cell's
  wiring takes 0.5 dB of CCG and brings it inside (+0.56 / +0.88 / +0.09 dB).
- **IIP3** (two levels, IM3 slope 2.9-3.0): SCM +0.96 / +0.46 / +1.49 dBm, Gilbert -5.9 /
  -5.75 / -6.5 dBm on the schematic; post-layout the SCM holds tt and ff and falls at ss (the
  LO nets' wiring), the Gilbert cell -5.6 to -6.25 dBm.
- **NF** (issue 16: the frozen-LO model with pre-switch noise at the LO harmonics' sidebands and
  its bias devices at the running operating point, held against a running-LO trnoise
  transient): SCM 22.5-22.8 dB (running LO 21.9-22.4), Gilbert 10.2-11.2 dB (running LO
  10.1-11.8) against the brief's 15 dB (18 dB before issue 23); post-layout Gilbert 11.6-12.5 dB (running LO 11.8-12.7), SCM
  22.4-22.8 dB at tt/ff and 26.9 dB at ss, where the running LO disagrees with the model (the
  routed LO load leaves the switches part-on: docs/scm_status.md).
  The Gilbert cell meets the row; the SCM misses it by ~8 dB, set by its IF loads, TGs and M2
  (docs/scm_status.md, "Noise with the LO running"). The 10 MHz model (SCM 24.6-25.1, Gilbert
  18.4-19.2 dB) had counted the Gilbert cell's gate-bias resistors, which the running LO does
  not convert.
- **Core current** (RF off, worst code): SCM 1.60 / 1.26 / 1.94 mA (code 7), Gilbert 1.36 /
  1.20 / 1.62 mA.
- **Core area** (the block outline with the DC blocks, IF capacitor, bias, LO buffer and DAC
  inside, docs/ports.md; issue 23): SCM 0.0269 mm2, Gilbert 0.0579 mm2 against 0.02 mm2: both
  fail (the guard-ring boxes the row held before are 0.0021 and 0.0022 mm2). The SCM is the
  nearer, by its smaller bias and coupling network.

**Recommendation, revised.** On the corrected measurements the first SCM design is not the
better mixer of the two built: it gives away 11 dB of source-referred gain and ~12 dB of NF to
the Gilbert cell and misses its own gain row by ~3.7 dB everywhere. What it keeps is what the
brief chose it for: IIP3 above 0 dBm at every CI corner on the schematic (the Gilbert cell
misses by ~6 dB), a signal path whose headroom does not follow the rail, and the trim. The SCM
topology stays the candidate only through a second design (issue 17) that fixes its input
node (the gain row with the physical tau_sw, and the transducer gain and NF that follow from
it); if the lab needs a mixer before that, the Gilbert cell is the better of the two on gain and
noise, and its IIP3 is the wall to work on (issue 19).

## Before issue 15 (earlier tau_sw and one IIP3 level; the reasoning of that time)

- **Both pass**: IF frequency; core area as then measured (0.0021-0.0022 mm2 inside each core's
  guard ring against 0.02 mm2). By the written definition (the block outline, issue 23) both
  fail: SCM 0.0269 mm2, Gilbert 0.0579 mm2.
- **Gilbert only**: core current (1.89 mA worst, ff 85 C; the SCM reaches 2.28 mA at ff 85 C and
  its top code, a = 2.25, above the brief's a range, and 2.17 mA at a = 2); the calibrated offset
  (0.63 LSB worst of 40 against the SCM's 1.03 LSB in one run of 40, measured before the
  running-LO neighbour-code step was added to the calibration); the post-layout gain row
  (Gilbert -0.45 dB worst over the signoff set; SCM -1.17 dB at tt, -1.87 dB at ss).
- **SCM only**: trim (monotonic, 0.80 dB smallest step over 40 runs); IIP3 holds at every
  corner at 27 and 85 C and fails only at ss -40 C (-1.48 dBm), where the Gilbert cell is at
  -6.4 dBm worst and fails everywhere by about 6 dB.
- **Neither**: DSB NF (SCM 25.3 dB, Gilbert 20.5 dB against the 18 dB then in force; the brief's 15 dB since issue 23), the gain row at
  the extreme corners (SCM -2.38 dB at ss -40 C code 0, Gilbert -1.70 dB at ff 85 C), and the LO
  feedthrough in one Monte Carlo run each (SCM -38.0 dBc schematic; Gilbert -37.0 dBc post-layout,
  -42.3 dBc schematic).

**Headroom, the lab's claim.** In the SCM the signal path is two devices high (M1/M2 with its
source switch); its worst signal-path Vds - Vdsat is +470 mV at 1.0 V and moves only 20 mV from
1.2 V to 0.9 V, and its IIP3 falls 1.5 dB over that range. The Gilbert cell's transconductor
sits under the quad and the loads: its margin is +160 mV at 1.0 V and falls ~50 mV per 100 mV
of rail (+259 mV at 1.2 V, +113 mV at 0.9 V), so the stack does run out first. The reuse PMOS
and the bleeders buy back load current, not stack height: the bleeders (held by the IF
common-mode loop, ~315 uA per side) let the rppd loads carry ~240 uA instead of 600 uA, so the
IF node sits at 0.6 V rather than near the transconductor's drain, and the reuse PMOS adds gm
without load current. What they cannot buy back is linearity: the Gilbert cell's IIP3 (-6 dBm)
is set by the transconductor and its moving tail node, 45 mV per tone on an undegenerated gate,
and degeneration is the headroom a 1.0 V stack does not have. At 0.9 V both blocks lose the
shared bias generator's saturation first (-13 mV), not their signal paths.

**The SCM's post-layout loss** comes from the C of its mirror gate nodes on the RF path. The
M1 diode node G1 is ~1.5 mS in parallel with ~66 fF on the schematic (pole 3.3-4.1 GHz, 1.5
times f_RF), and the on mirror's gate G2 hangs on it through its TG, so every fF of wiring
there moves the pole: 0.035-0.045 dB per fF on G1, 0.054-0.073 dB per fF on G2. With the LO
frozen, so that no gate charge is switched (`python -m chirmix.rfpath`, reports/scm/rfpath.md),
the extracted core already loses -0.77 dB tt, -0.86 dB ss and -0.65 dB ff of static gain, and
the extracted gate-net C (G1 9.9 fF, G2 6.1-7.5 fF) predicts that within 0.1 dB. The running-LO
delta of the CI set is -0.72 dB tt, -1.27 dB ss, -0.51 dB ff: switching adds only at ss. The
track reorder already took G1 from 11.8 to 10.1 fF and each G2 node from 10.6 to 7.5 fF
(docs/scm_status.md; was -1.17 / -1.87 / -0.83 dB), IIP3 at ss -1.30 dBm (was -2.45),
feedthrough -60 dBc worst. The table rows above for the SCM post-layout column predate that
change (the Gilbert signoff sets behind this page were not rerun with it). At ss the row allows
about half of today's gate-net C for the static part alone (G1 <= 5.3 fF, each G2 <= 3.6 fF):
halving the gate tracks (~0.2 dB) does not get there, and no schematic lever tried does alone
(M1 at gm/Id 10 with a wider TG, the best, -0.69 dB at ss with today's C). It takes a core
floorplan whose gate nets do not span the 45 um row, together with a higher G1 node
conductance.

**The block's wiring.** The post-layout columns in the tables above are the extracted core
(SCM) and core rows (Gilbert) inside the schematic rest. Both post-layout views now also carry
the block's wiring outside the core (whole-block own extraction minus the core's,
chirmix.block_wiring), CI set, own extraction: the SCM's CCG delta is -3.13 dB tt, -3.83 dB ss,
-2.64 dB ff (each RF input node carries ~47 fF more: the 2 pF DC block's plates ~31 fF, the G1
route ~16 fF; the LO nets 13-18 fF each (18-24 fF with the larger shifter caps), which cost 3.6 dB more at ss until the negative
shifter's coupling C went from 80 to 160 fF), IIP3 at ss -6.1 dBm; the Gilbert cell's delta
is -0.49 dB tt, -0.47 dB ss, -0.55 dB ff (its LO gate nets' 46-69 fF of routing and plate C
take 0.15 dB at ff: the passive LO swings less at the quad), IIP3 -5.0 ... -5.7 dBm. On the
block view the Gilbert cell stays within 0.05 dB of the post-layout row and the SCM misses it
by ~3 dB; the SCM's input node is where its layout must change first.

**Gain definition.** CCG is the IF current over the current each block commutates (SCM: the
RF pin current into the M1 diode; Gilbert: the quad's tail currents, docs/ports.md). A
transconductor at half width therefore leaves the Gilbert cell's gain row inside its window
(-0.81 dB against -0.79 dB good); the planted fault is caught by the feedthrough row instead
(-20.9 dBc against -40 dBc) and by LVS (device size), tests/test_gilbert_benches.py and
tests/test_layout_gilbert_block.py.

**Recommendation of that time (superseded above): the SCM mixer**, with its input-node and gate-node loss fixed before
tape-out, and only then. What decides it: at 1.0 V it is the only candidate whose IIP3 holds
over the corners on the schematic (it fails only at ss -40 C, by 1.5 dB, where the Gilbert cell
misses by about 6 dB at every corner), its signal-path headroom does not depend on the rail
(+470 mV, flat to 0.9 V, against +160 mV falling 50 mV per 100 mV), and it has the trim the
brief asks for. Post-layout with the block's wiring it keeps IIP3 at tt and ff (+0.5 / +1.1 dBm)
but not at ss (-6.1 dBm), and it misses the post-layout gain row by ~3 dB: both come from C on
its RF input node and LO nets, which the layout, not the topology, put there (the track reorder
took back ~0.5 dB; the rest needs the input node's block wiring cut (DC block, G1 route), a core
floorplan with about half the gate-net C and a higher G1 node conductance, measured above). Its
hot-ff current at the top codes needs a reference with less ff/hot rise, whereas the Gilbert
cell's IIP3 shortfall has no fix inside a 1.0 V stack. The Gilbert cell is 3 dB closer to the
ideal commutation gain, ~5 dB lower in NF and within 0.05 dB of the post-layout gain row; if the
SCM's input node cannot be brought within the row, or the receiver's NF budget cannot absorb
the SCM's ~25 dB, that is the trade to revisit.
