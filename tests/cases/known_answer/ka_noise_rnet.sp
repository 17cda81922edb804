* Known-answer noise network (bench-only, no LO): per side the RF pin feeds R1 in series to the
* IF pin, R2 from the IF pin to ground; the LO pins end in noiseless resistors. A linear network,
* so its NF is the textbook one: with the source RS per side at T0 = 290 K and R1, R2 at the
* circuit temperature T,
*     F = 1 + (T / T0) (R1 / RS + (RS + R1)^2 / (RS R2)),
* and V_IF / I_N = RS R2 / (RS + R1 + R2) (differential Norton current to differential IF).
* {R2_EXTRA}: an instance parameter of R2 (dtemp=... plants a contributor at twice its PSD).
.subckt ka_rnet RFP RFN LOP LON IFP IFN VDD VSS
RLOP LOP VSS 1meg noisy=0
RLON LON VSS 1meg noisy=0
R1P RFP IFP {R1}
R2P IFP VSS {R2} {R2_EXTRA}
R1N RFN IFN {R1}
R2N IFN VSS {R2} {R2_EXTRA}
.ends
