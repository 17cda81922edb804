* Known-answer commutator for the noise benches (bench-only ideal elements). Per side the RF pin
* ends in RIN to ground (noiseless); the differential RF voltage is commutated by the LO's sign
* (tanh of the LO over 1 mV: a square wave whose edges last < 1 ps) into transconductors of
* {GM} S that feed noiseless IF loads RL. Nothing in it is noisy but the bench's source, so with
* a white source
*     F_DSB = sum over odd m of (2 / (m pi))^2 / (2 (2 / pi)^2) x 2 = pi^2 / 8   (0.91 dB),
* the output due to the source through every LO harmonic against its two fundamental sidebands
* (DSB convention of docs/ports.md), and V_IF / I_N = (2 / pi) GM RL (RS || RIN).
* {IN_NOISE} / {OUT_NOISE}: "noisy=0" keeps RIN / RL quiet; empty makes RIN a pre-switch and RL a
* post-switch contributor (the disagreement-attribution case).
* The LO buffer XLO is the block's LO driver: the frozen-LO benches replace it by a level.
.subckt ka_comm RFP RFN LOP LON IFP IFN VDD VSS
RLOP LOP VSS 1meg noisy=0
RLON LON VSS 1meg noisy=0
XLO LOP LON LO VSS ka_lobuf
RINP RFP VSS {RIN} {IN_NOISE}
RINN RFN VSS {RIN} {IN_NOISE}
BP VSS IFP I = {GM} * tanh(v(LO) / 1m) * (v(RFP) - v(RFN)) / 2
BN VSS IFN I = -{GM} * tanh(v(LO) / 1m) * (v(RFP) - v(RFN)) / 2
RLP IFP VSS {RL} {OUT_NOISE}
RLN IFN VSS {RL} {OUT_NOISE}
.ends

.subckt ka_lobuf A B Y VSS
ELO Y VSS A B 1
.ends
