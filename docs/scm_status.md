# SCM mixer at schematic level: status after the first bench run

Measured with `make bench-ci` (`python -m chirmix.signoff --block scm --set ci`: tt, ss, ff at
27 C and 1.0 V, 8-seed Monte Carlo at tt; 96 ngspice runs, 5.4 min on 8 cores). The generated
datasheet is [reports/scm/datasheet.md](../reports/scm/datasheet.md); this page says why the
failing rows fail and what circuit change is expected to fix each. The benches are not yet a CI
gate: with these failures the gate would stop every landing.

| row | result | cause | fix to try |
|---|---|---|---|
| gain_error, iip3, nf_dsb at ss | the mixer does not commutate at ss: CCG 30 dB low, NF 52 dB | at ss the LO switch (a transmission gate passing Vgs1 ~ 0.71 V) cannot turn on: the PMOS half has Vsg = Vgs1 only just above its threshold, the NMOS half Vgs = VDD - Vgs1 below its threshold; the M2 gate never reaches Vgs1 | drive the switch gates beyond the rails: a clock-boosted NMOS pass gate (LO high level ~1.5 V from a cross-coupled charge-pump doubler) or a PMOS gate driven below ground through a cmim with a clamp; both keep the switch in the gate path. The brief's later track-and-hold asks for the same bootstrapping at 1.0 V |
| gain_error at tt, codes 4-7 | -1.2 to -2.6 dB | the IF current is sensed at the M2 drains; M2's output resistance (gm/gds ~ 16 at L = 0.13 um) against the IF load (R_L = 4 kOhm per side with the IF cmim) divides the current, more as a (and the M2 current) grows | lower the IF load impedance at 10 MHz (smaller R_L, lower IF pole) or raise M2's output resistance (longer L for M1/M2 at the cost of the node pole) |
| core_current at ff, code 7 | 2.009 mA | the beta-multiplier reference rises at ff; the budget left 5 % | lower the nominal bias (budget fraction 0.9) or a reference with less corner spread |
| lo_if_feedthrough, MC | -39.5 dBc worst of 8 runs | mirror mismatch leaks f_LO at IF, as the hand analysis predicted (3-sigma estimate -35 dBc at 25 MHz pole) | lower IF pole or a second IF pole (rppd + cmim) |
| passing | IF frequency, trim monotonic (tt/ss/ff and MC), offset calibration (worst 0.79 LSB), IIP3 at tt/ff (+2.1 dBm), NF at tt/ff (10.5 dB) | | |

Not yet done for issue 3: temperatures -40/85 C and sf/fs in the signoff set have not been run;
the trnoise cross-check of the noise model; supply-sweep rows beyond the table.
