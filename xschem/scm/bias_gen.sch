v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: beta-multiplier (K=4) with rppd, PMOS mirror of unit type (matched source switches), start-up} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=LP w=WPR ng=NGWPR m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VNA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=SPA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPAS l=LSS w=WPRS ng=NGWPRS m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l5 sig_type=std_logic lab=SPA}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB l=LP w=WPR ng=NGWPR m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPBS l=LSS w=WPRS ng=NGWPRS m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l13 sig_type=std_logic lab=SPB}
C {lab_pin.sym} 180 -150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -180 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=LBN w=WBN ng=NGWBN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=VNA}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB l=LBN w=WBN ng=NGWBN m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 220 350 0 0 {name=RB w=RBW l=RBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 320 0 0 {name=l25 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MST l=LT w=WST0 ng=NGWST0 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l28 sig_type=std_logic lab=ST}
C {lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 420 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MSTP l=LSTP w=WSTP ng=NGWSTP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l31 sig_type=std_logic lab=ST}
C {lab_pin.sym} 580 -150 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -180 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -150 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSTN l=LT w=WSTN ng=NGWSTN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l35 sig_type=std_logic lab=ST}
C {lab_pin.sym} 580 150 0 0 {name=l36 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 620 180 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {opin.sym} -400 0 0 0 {name=p39 lab=PB}
C {iopin.sym} -400 20 0 0 {name=p40 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p41 lab=VSS}
