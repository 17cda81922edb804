* rfpath.net_caps_ff case: an extracted subckt fragment with R-network nodes (NET__k) and an
* unlabelled net N_20 (the layout's $20); totals by hand: G1P 1.5 fF + 0.25 fF + 2 fF = 3.75 fF,
* G2_XA (N_20) 0.25 fF + 0.5 fF = 0.75 fF, G2_XB (N_30) 0
.subckt case G1P N_20 N_30 VSS
RP_G1P_1 G1P G1P__1 12.5
CP0 G1P VSS 1.5e-15
CP1 G1P__1 N_20 0.25f
CP2 N_20 VSS 5e-16
CP3 G1P__1 VSS 2fF
.ends
