v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer: cmim coupling, self-biased inverter (rppd feedback), two inverters; its current counts in the core} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=WCLO l=WCLO m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A}
C {sg13g2_pr/rppd.sym} 150 -150 0 0 {name=RFB w=RFBW l=RFBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -180 0 0 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 150 -120 0 0 {name=l4 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=LT w=WI1P ng=NGWI1P m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN1 l=LT w=WI1N ng=NGWI1N m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 150 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=LT w=WI2P ng=NGWI2P m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2 l=LT w=WI2N ng=NGWI2N m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 150 0 0 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} 420 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=LT w=WI3P ng=NGWI3P m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN3 l=LT w=WI3N ng=NGWI3N m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 180 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p29 lab=IN}
C {opin.sym} -400 20 0 0 {name=p30 lab=OUT}
C {iopin.sym} -400 40 0 0 {name=p31 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p32 lab=VSS}
