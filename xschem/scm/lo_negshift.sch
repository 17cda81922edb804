v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO level shift below ground: cmim coupling, cross-coupled PMOS clamp the high level to VCLP (~0.4 V, rppd divider); the PMOS switch then sees Vsg = Vgs1 + ~0.5 V when on, ~0.3 V when off} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w=WCB l=WCB m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=LO}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=LON}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CB model=cap_cmim w=WCB l=WCB m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l3 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 150 30 0 0 {name=l4 sig_type=std_logic lab=LOBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCA l=LT w=WCL ng=NGWCL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=LON}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=LOBN}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VCLP}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MCB l=LT w=WCL ng=NGWCL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=LOBN}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=LON}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=VCLP}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R1 w=RDW l=RD1L model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -70 0 0 {name=l14 sig_type=std_logic lab=VCLP}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R2 w=RDW l=RD2L model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l15 sig_type=std_logic lab=VCLP}
C {lab_pin.sym} 700 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=CD model=cap_cmim w=WCD l=WCD m=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=l17 sig_type=std_logic lab=VCLP}
C {lab_pin.sym} 850 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p19 lab=LO}
C {ipin.sym} -400 20 0 0 {name=p20 lab=LOB}
C {opin.sym} -400 40 0 0 {name=p21 lab=LON}
C {opin.sym} -400 60 0 0 {name=p22 lab=LOBN}
C {iopin.sym} -400 80 0 0 {name=p23 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p24 lab=VSS}
