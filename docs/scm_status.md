# SCM mixer at schematic level: status

Measured with `make bench-ci` (`python -m chirmix.signoff --block scm --set ci`, then
`python -m chirmix.gate`): the CI short form at tt, ss, ff (27 C, 1.0 V) and an 8-seed Monte
Carlo at tt. The generated CI datasheet goes to build/reports/scm/; the committed
[reports/scm/datasheet.md](../reports/scm/datasheet.md) is the signoff one (`make signoff`).
This page says why the failing rows fail and what is expected to fix each. The failing rows are
listed in `specs/open_rows.yaml` (condition by condition); the CI gate fails on any failure that
is not listed there and on any listed row that passes again.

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

## Signoff set (`make signoff`: 5 MOS corners with their res/cap pairs x -40/27/85 C at 1.0 V, 40-run Monte Carlo at tt over every code; 705 ngspice runs, 69.8 min wall on 8 cores shared with layout jobs)

3 of 8 schematic rows pass (IF frequency, trim monotonic: smallest step 0.80 dB over all 40 MC runs, calibrated offset: 0.81 LSB worst of 40). The layout view passes (core area 0.00185 mm2, DRC 0, LVS match). Failing, with the fix expected for each:

| row | worst (condition) | other failing conditions | cause | fix to try |
|---|---|---|---|---|
| core_current | 2.28 mA (ff 85 C, code 7; limit 2 mA) | ff 85 C codes 5, 6 (2.05, 2.17 mA) | the beta-multiplier reference (rppd) rises at ff and hot; the M2 current scales with a, so the top codes cross 2 mA. Code 7 (a = 2.25) is above the brief's a range (0.5 ... 2), code 6 (a = 2) also fails | a reference with less ff/hot rise (rppd with a PTAT/CTAT mix, or trimming the reference), or budget the top code at 90 % instead of 95 % of 2 mA |
| gain_error | -2.38 dB (ss -40 C, code 0) | ss -40 C every code (-1.08 ... -2.38 dB); ss 27 C code 0; ff -40/27 C code 0 (+1.02); ss/sf/fs/tt 85 C code 7 (-1.09 ... -1.58); one MC run code 7 (-1.13) | ss cold: the TG and the M2 gate node are slow (Vth high), CCG drops while tau_sw is measured on the branch currents; low codes: tau_sw near T_LO/2 (above); code 7 hot: M2 near the edge of saturation at the IF common mode | stronger TG switches and LO drive at ss cold (or a body-biased switch), M2 headroom at the top code |
| iip3 | -1.48 dBm (ss -40 C; limit 0 dBm) | - | headroom at the slow cold corner: the M1 diode's Vgs rises and the PMOS bias source leaves saturation first | lower M1 gm/Id (less Vgs rise) or a cascode-free bias with more Vds margin |
| nf_dsb | 25.3 dB (fs 85 C; limit 18 dB) | every corner and temperature (22.6 ... 25.3 dB) | as above | as above |
| lo_if_feedthrough | -37.8 dBc (MC run 13; limit -40 dBc) | MC runs 21, 22 (-39.0, -38.7 dBc) | mismatch between the four mirrors lets the LO fundamental and its products through the 12 MHz IF pole | a second IF pole (the LO is 240 times the IF, so a second-order roll-off adds ~40 dB at f_LO for little loss at 10 MHz); larger M2 and switch area for matching |

The CI gate (`specs/open_rows.yaml`) lists only the CI conditions (tt/ss/ff at 27 C, 8-run MC); the signoff failures above are stated here and in the datasheet, not gated.
