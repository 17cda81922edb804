* Known-answer mixer for the measurement code (bench-only ideal elements: behavioural sources,
* an internal trapezoidal LO). Not a circuit: every figure it gives is known in closed form.
*
* Per side the RF pin current i (through VRP) flows into RIN || CIN; the current in RIN (sensed
* by VRR) is turned into a voltage u = 1 V/mA x i, bent by the cubic u - K3 u^3, and fed to two
* ideal switched "mirrors" that sink a * g(t) * u / 1 kohm from their OUT pins, g the gate
* voltage (0..1 V). The gates are a trapezoid GA (rise TR, fall TF, 0-100 %, centred on the
* zero crossings of the bench's LO sine, so in phase with it) and GB = 1 - GA. Mirrors A
* (gate {GATE_A}) and C (gate {GATE_B}) feed {IF_A}, B and D feed {IF_B} (the good copy: A and C
* feed IFP), as in the SCM mixer:
* I_IF,diff = a (2 g - 1) (i_P - i_N). The IF loads are 1 kohm from each IF pin to VDD.
*
* Known answers (ports.md conventions): CCG = 2a/pi x (sinc(pi f TR) + sinc(pi f TF)) / 2 x
* |1 / (1 + jw RIN CIN)|; tau_sw (gate edge) rise TR, fall TF; IIP3 per tone, available power,
* from the per-side peak 2 / sqrt(3 K3) mA; Z_in = RIN || CIN; node pole 1 / (2 pi RIN CIN).
.param KA_A={A} KA_K3={K3} KA_RIN={RIN} KA_CIN={CIN}
.subckt ka_mixer RFP RFN LOP LON IFP IFN VDD VSS
RLOP LOP VSS 1meg
RLON LON VSS 1meg
VRP RFP NP 0
VRRP NP NRP 0
RINP NRP VSS {{KA_RIN}}
CINP NP VSS {{KA_CIN}}
VRN RFN NN 0
VRRN NN NRN 0
RINN NRN VSS {{KA_RIN}}
CINN NN VSS {{KA_CIN}}
HUP ULP VSS VRRP 1k
HUN ULN VSS VRRN 1k
BUP UP VSS V = v(ULP) - KA_K3 * v(ULP) * v(ULP) * v(ULP)
BUN UN VSS V = v(ULN) - KA_K3 * v(ULN) * v(ULN) * v(ULN)
VGA GA VSS PULSE(0 1 {TD} {TR} {TF} {PW} {PER})
BGB GB VSS V = 1 - v(GA)
XA {GATE_A} UP {IF_A} VSS ka_mirror
XB {GATE_B} UP {IF_B} VSS ka_mirror
XC {GATE_B} UN {IF_A} VSS ka_mirror
XD {GATE_A} UN {IF_B} VSS ka_mirror
RLP IFP VDD 1k
RLN IFN VDD 1k
.ends

* an ideal switched mirror: sinks a g u / 1 kohm from OUT (G and IN are high-impedance)
.subckt ka_mirror G IN OUT VSS
RG G VSS 1meg
RIN IN VSS 1meg
BM OUT VSS I = KA_A * v(G) * v(IN) / 1k
.ends
