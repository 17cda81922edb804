v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched mirror: TG in the M2 gate path (LO), pull-down (LOB); M2 = 2 base + 1/2/4 unit fingers, code in the sources} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTN l=LT w=WTN ng=NGWTN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=G2}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=LO}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MTP l=LT w=WTP ng=NGWTP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l5 sig_type=std_logic lab=G2}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=LOBN}
C {lab_pin.sym} 170 -30 0 0 {name=l7 sig_type=std_logic lab=G1}
C {lab_pin.sym} 170 0 0 0 {name=l8 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MPD l=LT w=WPD ng=NGWPD m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=G2}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2A l=LM w=WU ng=NGWU m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MSA l=LSS w=WSS ng=NGWSS m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2B0 l=LM w=WU ng=NGWU m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=G2}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MSB0 l=LSS w=WSS ng=NGWSS m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l25 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 180 350 0 0 {name=l26 sig_type=std_logic lab=C0}
C {lab_pin.sym} 220 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2B1 l=LM w=WU ng=NGWU m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=G2}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MSB1 l=LSS w=WSS ng=NGWSS m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l33 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 380 350 0 0 {name=l34 sig_type=std_logic lab=C1}
C {lab_pin.sym} 420 380 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2B2 l=LM w=WU ng=NGWU m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MSB2 l=LSS w=WSS ng=NGWSS m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l41 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 580 350 0 0 {name=l42 sig_type=std_logic lab=C2}
C {lab_pin.sym} 620 380 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p45 lab=G1}
C {ipin.sym} -400 20 0 0 {name=p46 lab=LO}
C {ipin.sym} -400 40 0 0 {name=p47 lab=LOB}
C {ipin.sym} -400 60 0 0 {name=p48 lab=LOBN}
C {ipin.sym} -400 80 0 0 {name=p49 lab=C0}
C {ipin.sym} -400 100 0 0 {name=p50 lab=C1}
C {ipin.sym} -400 120 0 0 {name=p51 lab=C2}
C {opin.sym} -400 140 0 0 {name=p52 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p53 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p54 lab=VSS}
T {Layout dummies (inert: every terminal on VSS): one end-dummy unit (MDM2 finger + MDSS switch) and one 24-finger dummy row per mirror, as drawn by chirmix/layout/scm_core.py} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDM2 l=LM w=WU ng=NGWU m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MDSS l=LSS w=WSS ng=NGWSS m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 380 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 350 0 0 {name=l62 sig_type=std_logic lab=VSS}
