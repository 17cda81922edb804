## Which topology meets which row at 1.0 V, and why (CI set, schematic)

Figures from the tables above (`make bench-ci` results, then `python -m chirmix.compare`).

- **Both pass**: IF frequency, core current (SCM 1.92 mA worst at ff and the top code; Gilbert
  1.68 mA at ff), calibrated offset (0.47 and 0.49 LSB worst of 8 MC runs; each block's own DAC).
- **SCM only**: IIP3 (+0.28 dBm worst at ss against -6.5 dBm for the Gilbert cell) and LO
  feedthrough under mismatch (-40.4 against -39.8 dBc worst MC run, both within 0.5 dB of the
  limit). Trim exists in the SCM only (monotonic, 0.79 dB smallest step).
- **Neither**: DSB NF (SCM 24.4 dB, Gilbert 19.6 dB against 18 dB; brief 15 dB) and the gain
  row at one extreme corner (SCM -1.13 dB at ss code 0, Gilbert -1.18 dB at ff).

**Headroom, the lab's claim.** In the SCM the signal path is two devices high (M1/M2 with its
source switch); its worst signal-path Vds - Vdsat is +470 mV at 1.0 V and moves only 20 mV from
1.2 V to 0.9 V, and its IIP3 falls 1.5 dB over that range. The Gilbert cell's transconductor
sits under the quad and the loads: its margin is +155 mV at 1.0 V and falls ~50 mV per 100 mV
of rail (+254 mV at 1.2 V, +108 mV at 0.9 V), so it does run out first. The reuse PMOS and the
bleeders buy back load current, not stack height: the bleeders (held by the IF common-mode loop,
315 uA per side) let the rppd loads carry 240 uA instead of 600 uA, so the IF node sits at
0.6 V rather than near the transconductor's drain, and the reuse PMOS adds gm without load
current. What they cannot buy back is linearity: the Gilbert cell's IIP3 (-6.2 dBm typical) is
set by the transconductor and its moving tail node, 45 mV per tone on an undegenerated gate,
and degeneration is the headroom a 1.0 V stack does not have. At 0.9 V both blocks lose the
shared bias generator's saturation first (-13 mV), not their signal paths.

**Gain definition.** CCG is the IF current over the current each block commutates (SCM: the
RF pin current into the M1 diode; Gilbert: the quad's tail currents, docs/ports.md). A
transconductor at half width therefore leaves the Gilbert cell's gain row inside its window
(-0.81 dB against -0.79 dB good); the planted fault is caught by the feedthrough row instead
(-20.9 dBc against -40 dBc), tests/test_gilbert_benches.py.

**Recommendation so far (schematic; the Gilbert layout is issue 8):** the SCM mixer, on IIP3
at 1.0 V and its flat headroom; the Gilbert cell is 3 dB closer to the ideal commutation gain
and 5 dB lower in NF but misses IIP3 by 6 dB at every corner.
