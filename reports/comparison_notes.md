## Which topology meets which row at 1.0 V, and why (CI sets)

Figures from the tables above (`make bench-ci`, then `python -m chirmix.compare`). The CI set is
tt/ss/ff at 27 C with an 8-run Monte Carlo on the schematic; `make signoff` repeats it over
every corner and temperature with 40 runs.

- **Both pass, schematic and post-layout**: IF frequency, core current (SCM 1.92 mA worst at ff
  and the top code; Gilbert 1.62 mA at ff), calibrated offset (each block's own DAC: worst
  0.47 and 0.50 LSB of 8 MC runs), core area (0.0021 mm2 each inside its guard ring against
  0.02 mm2; the whole blocks are 0.027 and 0.059 mm2, said in each datasheet).
- **LO feedthrough** passes for both (SCM -40.4 dBc in its worst MC run, 0.4 dB inside the
  limit; Gilbert -45.3 dBc).
- **IIP3: the SCM's row.** Schematic +0.28 dBm worst (ss) against -6.4 dBm for the Gilbert cell
  at ff; the Gilbert cell misses by about 6 dB at every corner, in both views.
- **Neither**: DSB NF (SCM 24.4 dB, Gilbert 19.5 dB schematic against 18 dB; brief 15 dB) and
  the gain row at one extreme corner (SCM -1.13 dB at ss code 0, Gilbert -1.14 dB at ff).
- **Post-layout gain within 0.5 dB: the Gilbert cell's row.** Gilbert -0.39 dB worst (tail and
  IF wiring C of the three extracted rows); SCM -1.17 dB at tt, -1.87 dB at ss. The SCM's loss is
  the RF-input pole of its mirror gate nodes: the M1 diode (1/gm1 ~ 800 ohm) drives the G1 and
  switched G2 gate nodes, whose device C the layout about doubles (G1 11.8 fF, each G2 ~11 fF
  of wiring, along a 22-unit common-centroid row with the switches at its ends). Scaling the
  extracted C on those nets alone (chirmix.blocks_pex netlist, tt, code 2): x0.5 on G1 and G2
  gives -0.49 dB, x0.3 gives -0.26 dB; G1 alone x0.3 only -0.75 dB. The fix is a core floorplan
  with half the gate wiring (two rows per side, switches and M1 at the row centre), not a
  circuit change. Post-layout the SCM also loses IIP3 at ss (-2.45 dBm) to the same gate C.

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

**Gain definition.** CCG is the IF current over the current each block commutates (SCM: the
RF pin current into the M1 diode; Gilbert: the quad's tail currents, docs/ports.md). A
transconductor at half width therefore leaves the Gilbert cell's gain row inside its window
(-0.81 dB against -0.79 dB good); the planted fault is caught by the feedthrough row instead
(-20.9 dBc against -40 dBc) and by LVS (device size), tests/test_gilbert_benches.py and
tests/test_layout_gilbert_block.py.

**Recommendation: the SCM mixer**, with its core floorplan redone before tape-out. What decides
it: at 1.0 V it is the only candidate that meets IIP3 (+0.28 dBm worst schematic against
-6.4 dBm), its signal-path headroom does not depend on the rail (+470 mV, flat to 0.9 V, against
+160 mV falling 50 mV per 100 mV), and it has the trim the brief asks for. Its post-layout gain
and ss IIP3 failures come from gate-node wiring C that a layout change removes (shown by scaling
the extracted C), whereas the Gilbert cell's 6 dB IIP3 shortfall has no fix inside a 1.0 V
stack. The Gilbert cell is 3 dB closer to the ideal commutation gain, 5 dB lower in NF and
already within the post-layout gain row; if the receiver's NF budget cannot absorb the SCM's
24 dB, that is the trade to revisit.
