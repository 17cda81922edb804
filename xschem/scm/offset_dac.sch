v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset DAC: NB from a PMOS unit into 4 diode units; binary sinks 1/2/4/8 with source switches, steered by DS} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPN l=LP w=WPDAC ng=NGWPDAC m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=SPN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPNS l=LSS w=WPSS ng=NGWPSS m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l5 sig_type=std_logic lab=SPN}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=LDU w=WDU ng=NGWDU m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MNBS l=LSS w=WDS ng=NGWDS m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l13 sig_type=std_logic lab=SNB}
C {lab_pin.sym} -20 350 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {scm/inv.sym} 150 -300 0 0 {name=XI}
C {lab_pin.sym} 70 -320 0 0 {name=l17 sig_type=std_logic lab=DS}
C {lab_pin.sym} 230 -320 0 0 {name=l18 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 230 -300 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -280 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MU0 l=LDU w=WDU ng=NGWDU m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 230 0 0 {name=l23 sig_type=std_logic lab=S0}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=MS0 l=LSS w=WDS ng=NGWDS m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l25 sig_type=std_logic lab=S0}
C {lab_pin.sym} 280 350 0 0 {name=l26 sig_type=std_logic lab=D0}
C {lab_pin.sym} 320 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 350 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MP0 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l29 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=DS}
C {lab_pin.sym} 320 30 0 0 {name=l31 sig_type=std_logic lab=N0}
C {lab_pin.sym} 320 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MM0 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 430 0 0 0 {name=l34 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 470 30 0 0 {name=l35 sig_type=std_logic lab=N0}
C {lab_pin.sym} 470 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MU1 l=LDU w=WDU ng=NGWDU m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MS1 l=LSS w=WDS ng=NGWDS m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l41 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 350 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 380 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MP1 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 580 0 0 0 {name=l46 sig_type=std_logic lab=DS}
C {lab_pin.sym} 620 30 0 0 {name=l47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MM1 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l49 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 730 0 0 0 {name=l50 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 770 30 0 0 {name=l51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MU2 l=LDU w=WDU ng=NGWDU m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l53 sig_type=std_logic lab=N2}
C {lab_pin.sym} 880 200 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 230 0 0 {name=l55 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MS2 l=LSS w=WDS ng=NGWDS m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l57 sig_type=std_logic lab=S2}
C {lab_pin.sym} 880 350 0 0 {name=l58 sig_type=std_logic lab=D2}
C {lab_pin.sym} 920 380 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MP2 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l61 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 880 0 0 0 {name=l62 sig_type=std_logic lab=DS}
C {lab_pin.sym} 920 30 0 0 {name=l63 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=MM2 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l65 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1030 0 0 0 {name=l66 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 1070 30 0 0 {name=l67 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1070 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MU3 l=LDU w=WDU ng=NGWDU m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l69 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1180 200 0 0 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 230 0 0 {name=l71 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1220 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MS3 l=LSS w=WDS ng=NGWDS m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=l73 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1180 350 0 0 {name=l74 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1220 380 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 350 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MP3 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l77 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1180 0 0 0 {name=l78 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1220 30 0 0 {name=l79 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=MM3 l=LT w=WSTR ng=NGWSTR m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l81 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1330 0 0 0 {name=l82 sig_type=std_logic lab=DSB}
C {lab_pin.sym} 1370 30 0 0 {name=l83 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1370 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p85 lab=PB}
C {ipin.sym} -400 20 0 0 {name=p86 lab=DS}
C {ipin.sym} -400 40 0 0 {name=p87 lab=D0}
C {ipin.sym} -400 60 0 0 {name=p88 lab=D1}
C {ipin.sym} -400 80 0 0 {name=p89 lab=D2}
C {ipin.sym} -400 100 0 0 {name=p90 lab=D3}
C {opin.sym} -400 120 0 0 {name=p91 lab=IFP}
C {opin.sym} -400 140 0 0 {name=p92 lab=IFN}
C {iopin.sym} -400 160 0 0 {name=p93 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p94 lab=VSS}
