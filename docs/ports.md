# Port and measurement definitions

These definitions hold for both blocks (SCM mixer and Gilbert cell) and for every row of
`specs/mixer.yaml`. They were fixed at the first milestone together with the table; a bench that
measures a row measures it this way. What a bench idealises is said here and in the bench.

## Frequencies and supply
- RF 2.400 GHz, LO 2.390 GHz, IF 10 MHz (RF above LO). Two-tone RF: 2.400 and 2.415 GHz
  (IF tones at 10 and 25 MHz; IM3 at 5 MHz, from 2.385 GHz below the LO, and at 40 MHz; no
  second-order product falls on an IM3 bin: f2 - f1 = 15, 2 IF1 = 20, IF1 + IF2 = 35 MHz. The
  earlier 5 MHz spacing put both IM3 bins on second-order products and bent the IM3 slope of
  the extracted SCM). All tones are multiples of 5 MHz, so a
  200 ns record (after settling is discarded) puts every product on an FFT bin with no window.
- Supply 1.0 V (an ideal source in the bench; the table holds at 1.0 V). Temperatures -40, 27, 85 C.

## RF port
- Differential Norton source: on each side an ideal sine current source in parallel with
  RS = 50 ohm to ground (100 ohm differential), antiphase between sides, driving the block's RF
  pin; the block's own cap_cmim DC block sits behind the pin. Idealised: the source current and
  RS (a noiseless RS in the gain benches; a noisy one in the noise bench).
- Power: "P dBm" is the available power of that source, P = I_peak^2 x RS / 4 for peak current
  I_peak per side (both sides together). 0 dBm is 8.94 mA peak per side; -30 dBm is 283 uA.
- RF current into the block: measured by a 0 V source in series with each RF pin (bench).
  I_RF,diff = i(RF+) - i(RF-) at f_RF.
- Gilbert cell: its gates are the RF pins; I_RF,diff for the gain row is the differential
  small-signal current of its transconductor (NMOS plus reuse PMOS) at f_RF, i.e. the current
  that the switching quad commutates (sensed by 0 V sources at the quad's tail nodes in the bench
  netlist, which is the block netlist with the sense sources inserted by the harness).

## LO port
- Differential sine, 0 dBm available from 50 ohm per side (0.89 V differential peak open
  circuit), at 2.39 GHz, from the bench (ideal). Shape: sine; the block must make its own edges.
- SCM: the LO buffer is part of the block: cap_cmim coupling, a self-biased (rppd feedback) first
  inverter per side and a tapered inverter chain that drives the LO/LOB gate nets of the
  transmission gates. Its supply current counts in the core current.
- Gilbert: the sine drives the quad directly through cap_cmim with rppd bias to the LO common
  mode; no buffer belongs to it.

## IF port and load
- SCM: the IF outputs are the M2 drain nodes. The load belongs to the block: a PMOS current load
  per side carries the DC, an rppd R_L from each IF node to their midpoint senses the common mode,
  a CMFB amplifier holds that midpoint at VREF (a diode replica of M1 at I_B/4, i.e. Vgs1), and a
  differential cap_cmim across IF+/IF- sets the IF pole (15 MHz).
- Gilbert: rppd loads from each IF node to VDD and the same differential cap_cmim.
- IF current: the differential current delivered by the mixing core into the IF load network,
  I_IF,diff = i_IF+ - i_IF-, sensed by 0 V sources between core and load (inserted by the bench
  harness). IF voltage: V(IF+) - V(IF-) at the block pins.

## Measured quantities
- **CCG** (the gain row's) = |I_IF,diff(10 MHz)| / |I_RF,diff(2.4 GHz)| from the coherent FFT of
  the two-tone transient at -30 dBm per tone (nominal code; the other codes: one tone at
  -30 dBm), with I_RF,diff the block's RF current defined above (SCM: the RF pin current;
  Gilbert: the quad's tail current). At a = 1 the ideal value is 2/pi (-3.92 dB).
- **Gain on one reference** (both blocks, every condition, same run): **CCG per pin** =
  |I_IF,diff| / |I_pin,diff| with I_pin,diff = i(RF+) - i(RF-) at the pins (for the Gilbert cell
  the current into its gate network); **transducer current gain** = |I_IF,diff| / I_N,diff with
  I_N,diff = 2 I_peak the differential Norton short-circuit current (the i(RF+) - i(RF-) the
  pins would take if shorted), which is what the source offers and so the figure on which the two
  blocks compare; **voltage conversion gain** = |V_IF,diff(10 MHz)| / |V_RF,diff(2.4 GHz)| at
  the pins, into the block's own IF load; **Z_in** = V_RF,diff / I_pin,diff (per side, with the
  LO running) and **S11** = (Z_in - 50) / (Z_in + 50); the **RF input node** (SCM: G1, the M1
  diode behind the DC block; Gilbert: the RF pin, on which both gates hang through their DC
  blocks) as the admittance I_pin / V_node = G + jwC and its **pole** G / (2 pi C); the
  **conversion phase** angle(I_IF) - angle(I_N) + angle(V_LO,diff) (0 for an ideal commutator
  in phase with the LO; a swapped LO/LOB or IF+/IF- turns it by 180 deg). The bench refuses a run
  whose IF current and IF voltage disagree in sign (V_IF = -Z_IF I_IF with Re Z_IF > 0 for the
  passive load): the IF sensing would be swapped.
- **a** of a code: (2 + code)/4 by design; the gain row holds CCG within 1 dB of
  20 log10(2a/pi sinc(pi f_LO tau_sw)).
- **tau_sw** (held by the gain row): the **gate edge** of the switch devices, in the gain run's
  LO-only segment (30-45 ns; the RF tones start at 45 ns): SCM: the M2 gate node G2 of mirrors
  A and B (both fed by G1P); Gilbert: the quad's differential gate drive LGP - LGN. Each is
  normalised to its own swing (its minimum and maximum over the segment); tau_sw = (t90 - t10) /
  0.8, the 10-90 % time extrapolated to 0-100 %, rising and falling edges reported apart and
  averaged. Post-layout: on the extracted gate nets (SCM: G2 of A and B named through the LVS
  cross-reference; Gilbert: LGP/LGN, which carry the block's wiring); the kpex view, whose nets
  kpex names, takes the schematic's.
  Why the gate edge: the formula's trapezoid is the commutation the LO drive imposes, and the
  gate voltage is the drive as the device sees it: measured, model-free, the same quantity on
  the schematic and on the extracted nets, and not disturbed by the Cgd/Cgs displacement
  current that rides on the drain currents (which swing the ratio i_A/(i_A + i_B) far outside
  [0, 1]; the 10-90 % "edge" of that ratio was the gap between opposite spikes, ~T_LO/2 at every
  corner: the earlier definition, withdrawn). Its limit as a model: a device conducts over only
  part of its gate swing, so the conduction edge is shorter.
- **tau_sw, conduction** (cross-check, reported beside it): each commutated device's drain
  current computed from its gate voltage through a DC Id(Vg) table of the same cell at the same
  condition (swept in the gain deck after the transient, with the drain, and for the Gilbert
  quad the source, held at their mean running-LO levels; the Gilbert switches' Vgs taken as
  gate minus tail node), s = i_A / (i_A + i_B), tau from its 10-90 % as above.
- **IIP3**: two two-tone runs 10 dB apart (-20 and -30 dBm per tone, nominal code): IIP3 = P_in +
  (P_fund - P_IM3)/2 on the IF current at each level, with P_in the per-tone available power and
  P_IM3 the larger of the two IM3 products (5 and 40 MHz). The IM3 slope between the levels
  must be 3 +- 0.2; outside it the intercept is not valid: it may fail the row (with the lower of
  the two figures) but never pass it, which is an error. The row holds the lower level's
  value; the higher level's is reported beside it (both runs at a 10 ps step: at 20 ps the
  extracted SCM's IIP3 at ss moved 0.43 dB). The two-tone record starts 130 ns after the
  tones switch on (12 time constants of the IF pole; a record 30 ns after leaked the pole's
  ringing into the IM3 bins, see chirmix/benches/gain.py).
- **P1dB**: compression sweep of one tone; input power where CCG has fallen 1 dB.
- **DSB NF** (chirmix/benches/noise.py, noise_running.py): source 50 ohm per side at T0 = 290 K
  (its resistors at 290 K whatever the circuit temperature). DSB convention: F = N_out /
  N_src,DSB, with N_src,DSB = 2 x |V_IF / I_N|^2 x 2 x 4kT0/RS the output due to the source
  through the two fundamental sidebands (V_IF / I_N, IF voltage per differential Norton current,
  from the gain bench at the same condition and code); what the source folds in from the other
  LO harmonics is output noise.
  - **Frozen-LO model** (the row's): `.noise` with the LO frozen (the LO drivers replaced by
    ideal levels) in each switch state (LO high, LO low) and in the transition state (LO = LOB at
    mid level), time-weighted: the transition state for 2 tau_sw per LO period (the conduction
    tau_sw: the time both switches conduct), the switch states sharing the rest. Per state and
    contributor (ngspice's per-device, per-mechanism noise: channel thermal, flicker, gate
    noise, each resistor) the output PSD over the IF grid 2.5-50 MHz and the PSD at the
    commutated node x (SCM: the M1 diode node v(G1P) - v(G1N); Gilbert: the quad's differential
    tail current) over the same grid and at m f_LO + f_IF, m = 1, 3, 5, 7, 9. A contributor's
    output through x (its PSD at x times the source's own x-to-IF gain) is pre-switch: the
    running LO commutates it, so it is taken at the LO harmonics' sidebands,
    N_src,DSB x sum_m W_m Q_k(m f_LO + f_IF) / Q_src(f_LO + f_IF), W_m = (c_m / c_1)^2 of a
    trapezoidal switching function with edges tau_sw (higher harmonics with the 9th's Q); the
    rest is post-switch and stays at the IF frequency. The source's ratio is its **folding**
    (pi^2/8 for a white source on an ideal square-wave commutator). Devices whose gate and
    source move less than 30 mV over the LO period (bias, loads) are taken at their running
    operating point (their PSD scaled by their own noise table, running against frozen V_GS):
    with the LO running the SCM's mirror, and so its IF loads, carry ~16 % less current than in
    the frozen states.
  - **10 MHz model** (reported beside it; the model before issue 16): every contributor's
    output PSD at 10 MHz, time-weighted. It is right for white pre-switch noise and wrong where
    the pre-switch network is not flat: the Gilbert cell's gate-bias rppd (71 % of its 10 MHz
    output noise) are shunted at RF by the source and the DC blocks, the SCM's M1 node by the
    source through its DC block.
  - **Running LO** (the brief's cross-check): every contributor worth >= 1 % of the output noise
    in either model becomes a trnoise source of the same PSD at its own terminals in a
    transient with the LO running (a current source drain-source for channel thermal noise and,
    with trnoise's 1/f generator at the device's own exponent, for flicker; gate-source for gate
    noise; across each resistor), its amplitude a table of the device's short-circuit noise
    current against V_GS (the device alone, drain, source and bulk at their running means from the
    offset bench's LO-running, RF-off run) read at the instantaneous V_GS, so each source follows the running operating point;
    the source's own noise as 4kT0/RS per side. trnoise: NT = 20 ps (white to 25 GHz), fixed
    seeds. The IF output's periodogram over 5-50 MHz (rectangular window, trend removed) is
    divided bin by bin by the model's PSD of the same contributors; the mean ratio scales the
    model at 10 MHz (the model gives the shape, the transient the level); the contributors
    below 1 % are added from the model. N bins give sd = 4.34/sqrt(N) dB (each ratio is
    exponential). The row holds the frozen-LO model where the two agree within 1 dB, else the
    larger (a disagreement may fail the row, never pass it); both are in the datasheet with the
    contributor table (top 10, % of each model's output noise) and the folding. Where they
    disagree beyond the estimate's spread (by more than 1 dB + 2 sd), the pre-switch
    contributors with the source and the post-switch contributors run again alone (same seed), each against its own part of the model; of the groups more than 2 sd
    off their part, the one whose excess is the largest share of the whole output noise, and
    its largest contributors, are named as the cause (if none is, the datasheet says the
    disagreement is within the estimate's spread). With
    79 bins a condition's sd is 0.49 dB, so a 1 dB difference is a 2-sd event: the row then
    holds the larger all the same.
- **LO-to-IF feedthrough**: component of V(IF+) - V(IF-) at f_LO relative to the 10 MHz IF tone for a
  -30 dBm RF input, in dBc (taken from the gain run and referred to -30 dBm: the LO component
  does not depend on the RF level, the IF tone scales with it). The netlists are symmetric, so
  without mismatch it cancels to the simulator's numerical floor: the row's typical is the
  median of the Monte Carlo runs at the nominal condition (specs/mixer.yaml `typical`), and
  the corner values are labelled as the floor in the datasheet. Reported beside it: the
  common-mode (V(IF+) + V(IF-))/2 at f_LO and at 2 f_LO, and the differential 2 f_LO, in mV.
- **IF offset**: DC of V(IF+) - V(IF-) with LO running and RF off. The DAC LSB is the change in
  that offset for one code step, measured in the same run; the calibrated offset is the residual
  at the best code, in LSB.
- **Core current**: all DC current drawn from VDD by the block (mixing core, bias generator, LO
  buffer averaged over the LO period, IF loads, VCM replica, DAC) with the LO running and RF off,
  at the worst code, DAC at code 0: a transient of 50 LO periods after 80 ns. The worst code is
  the one drawing the largest DC supply current with the LO frozen (one op per code); a block
  without a trim code runs its only one. Bench sources and sense sources are not included.
- **Core area**: the block's outline from the layout: the bounding box of every shape drawn in
  the block cell (`chirmix.layout.scm_block.CORE_AREA_DEFINITION`, `Block.area_mm2`). The mixing
  core, the DC blocks, the IF capacitor, bias, the LO buffer (SCM; the Gilbert cell has none) and
  the offset DAC are inside, with the supply rings and the routing; the block's pins lie on its
  edge. Pads are not inside: the blocks have none. The layout check refuses the figure unless the
  drawn extent equals the outline, every placed part and cap lies inside it and every pin touches
  its edge (`outline_findings`). The post-layout view reports the same outline. Beside it, for
  information only: the mixing core alone inside the inner edge of its guard ring (SCM: the
  mirror array; Gilbert: the three core rows), `ring_area_mm2`.
