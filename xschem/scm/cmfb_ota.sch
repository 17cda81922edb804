v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMFB: NMOS pair (weak inversion) compares the R_L midpoint VCMS with VREF (Vgs1 replica) and drives the PMOS load gates PL; cmim to VDD is the dominant pole} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT l=LP w=WPT ng=NGWPT m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNT l=LTAIL w=WTAIL ng=NGWTAIL m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=NT}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=NT}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MTAIL l=LTAIL w=WTAIL ng=NGWTAIL m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l9 sig_type=std_logic lab=TL}
C {lab_pin.sym} 180 350 0 0 {name=l10 sig_type=std_logic lab=NT}
C {lab_pin.sym} 220 380 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MIN1 l=LIN w=WIN ng=NGWIN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=TL}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN2 l=LIN w=WIN ng=NGWIN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=PL}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=TL}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MOL1 l=LOL w=WOL ng=NGWOL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MOL2 l=LOL w=WOL ng=NGWOL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l25 sig_type=std_logic lab=PL}
C {lab_pin.sym} 380 0 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC model=cap_cmim w=WCC l=WCC m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 sig_type=std_logic lab=PL}
C {lab_pin.sym} 600 30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p31 lab=VREF}
C {ipin.sym} -400 20 0 0 {name=p32 lab=VCMS}
C {ipin.sym} -400 40 0 0 {name=p33 lab=PB}
C {opin.sym} -400 60 0 0 {name=p34 lab=PL}
C {iopin.sym} -400 80 0 0 {name=p35 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p36 lab=VSS}
