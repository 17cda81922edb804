v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCM mixer: double-balanced, four switched mirrors, 3-bit M2 trim, PMOS IF loads under CMFB (R_L midpoint vs Vgs1 replica), IF cmim, offset DAC, LO buffers, bias} 0 -120 0 0 0.3 0.3 {}
C {scm/bias_gen.sym} 0 0 0 0 {name=XBIAS}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {scm/scm_input.sym} 0 300 0 0 {name=XINP}
C {lab_pin.sym} -80 280 0 0 {name=l4 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -80 300 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 280 0 0 {name=l6 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 80 300 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {scm/scm_input.sym} 0 500 0 0 {name=XINN}
C {lab_pin.sym} -80 480 0 0 {name=l9 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -80 500 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 480 0 0 {name=l11 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 80 500 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 520 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {scm/lo_buffer.sym} 0 700 0 0 {name=XLO}
C {lab_pin.sym} -80 680 0 0 {name=l14 sig_type=std_logic lab=LON}
C {lab_pin.sym} 80 680 0 0 {name=l15 sig_type=std_logic lab=LO}
C {lab_pin.sym} 80 700 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 720 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {scm/lo_buffer.sym} 0 850 0 0 {name=XLOB}
C {lab_pin.sym} -80 830 0 0 {name=l18 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 80 830 0 0 {name=l19 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 80 850 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 870 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {scm/lo_negshift.sym} 0 1000 0 0 {name=XNS}
C {lab_pin.sym} -80 970 0 0 {name=l22 sig_type=std_logic lab=LO}
C {lab_pin.sym} -80 990 0 0 {name=l23 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 80 970 0 0 {name=l24 sig_type=std_logic lab=LON_S}
C {lab_pin.sym} 80 990 0 0 {name=l25 sig_type=std_logic lab=LOBN_S}
C {lab_pin.sym} 80 1010 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1030 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {scm/scm_mirror.sym} 400 300 0 0 {name=XA}
C {lab_pin.sym} 320 240 0 0 {name=l28 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 320 260 0 0 {name=l29 sig_type=std_logic lab=LO}
C {lab_pin.sym} 320 280 0 0 {name=l30 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 320 300 0 0 {name=l31 sig_type=std_logic lab=LOBN_S}
C {lab_pin.sym} 320 320 0 0 {name=l32 sig_type=std_logic lab=C0}
C {lab_pin.sym} 320 340 0 0 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 360 0 0 {name=l34 sig_type=std_logic lab=C2}
C {lab_pin.sym} 480 240 0 0 {name=l35 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 480 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 280 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {scm/scm_mirror.sym} 400 550 0 0 {name=XB}
C {lab_pin.sym} 320 490 0 0 {name=l38 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 320 510 0 0 {name=l39 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 320 530 0 0 {name=l40 sig_type=std_logic lab=LO}
C {lab_pin.sym} 320 550 0 0 {name=l41 sig_type=std_logic lab=LON_S}
C {lab_pin.sym} 320 570 0 0 {name=l42 sig_type=std_logic lab=C0}
C {lab_pin.sym} 320 590 0 0 {name=l43 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 610 0 0 {name=l44 sig_type=std_logic lab=C2}
C {lab_pin.sym} 480 490 0 0 {name=l45 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 480 510 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {scm/scm_mirror.sym} 400 800 0 0 {name=XC}
C {lab_pin.sym} 320 740 0 0 {name=l48 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 320 760 0 0 {name=l49 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 320 780 0 0 {name=l50 sig_type=std_logic lab=LO}
C {lab_pin.sym} 320 800 0 0 {name=l51 sig_type=std_logic lab=LON_S}
C {lab_pin.sym} 320 820 0 0 {name=l52 sig_type=std_logic lab=C0}
C {lab_pin.sym} 320 840 0 0 {name=l53 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 860 0 0 {name=l54 sig_type=std_logic lab=C2}
C {lab_pin.sym} 480 740 0 0 {name=l55 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 480 760 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 780 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {scm/scm_mirror.sym} 400 1050 0 0 {name=XD}
C {lab_pin.sym} 320 990 0 0 {name=l58 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 320 1010 0 0 {name=l59 sig_type=std_logic lab=LO}
C {lab_pin.sym} 320 1030 0 0 {name=l60 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 320 1050 0 0 {name=l61 sig_type=std_logic lab=LOBN_S}
C {lab_pin.sym} 320 1070 0 0 {name=l62 sig_type=std_logic lab=C0}
C {lab_pin.sym} 320 1090 0 0 {name=l63 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 1110 0 0 {name=l64 sig_type=std_logic lab=C2}
C {lab_pin.sym} 480 990 0 0 {name=l65 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 480 1010 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1030 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLP l=LP w=WPL ng=NGWPL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l68 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 780 300 0 0 {name=l69 sig_type=std_logic lab=PL}
C {lab_pin.sym} 820 270 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MLN l=LP w=WPL ng=NGWPL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l72 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 980 300 0 0 {name=l73 sig_type=std_logic lab=PL}
C {lab_pin.sym} 1020 270 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {scm/cmfb_ota.sym} 800 700 0 0 {name=XCMFB}
C {lab_pin.sym} 720 680 0 0 {name=l76 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 720 700 0 0 {name=l77 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 720 720 0 0 {name=l78 sig_type=std_logic lab=PB}
C {lab_pin.sym} 880 680 0 0 {name=l79 sig_type=std_logic lab=PL}
C {lab_pin.sym} 880 700 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 720 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MVP l=LP w=WPU ng=NGWPU m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l82 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1180 300 0 0 {name=l83 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 270 0 0 {name=l84 sig_type=std_logic lab=SVP}
C {lab_pin.sym} 1220 300 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MVPS l=LSS w=WPSS ng=NGWPSS m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 180 0 0 {name=l86 sig_type=std_logic lab=SVP}
C {lab_pin.sym} 1180 150 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 150 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MVN l=LM w=WU ng=NGWU m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l90 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1180 500 0 0 {name=l91 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 530 0 0 {name=l92 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 1220 500 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MVNS l=LSS w=WSS ng=NGWSS m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l94 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 1180 650 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 680 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 650 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RLP w=RLW l=RLL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l98 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1400 330 0 0 {name=l99 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RLN w=RLW l=RLL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l100 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1500 330 0 0 {name=l101 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 1650 300 0 0 {name=CIF model=cap_cmim w=WCIF l=WCIF m=1 spiceprefix=X}
C {lab_pin.sym} 1650 270 0 0 {name=l102 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1650 330 0 0 {name=l103 sig_type=std_logic lab=IFN}
C {scm/offset_dac.sym} 1300 900 0 0 {name=XDAC}
C {lab_pin.sym} 1220 850 0 0 {name=l104 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 870 0 0 {name=l105 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1220 890 0 0 {name=l106 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1220 910 0 0 {name=l107 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 930 0 0 {name=l108 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 950 0 0 {name=l109 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1380 850 0 0 {name=l110 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1380 870 0 0 {name=l111 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1380 890 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 910 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p114 lab=RFP}
C {ipin.sym} -600 20 0 0 {name=p115 lab=RFN}
C {ipin.sym} -600 40 0 0 {name=p116 lab=LOP}
C {ipin.sym} -600 60 0 0 {name=p117 lab=LON}
C {ipin.sym} -600 80 0 0 {name=p118 lab=C0}
C {ipin.sym} -600 100 0 0 {name=p119 lab=C1}
C {ipin.sym} -600 120 0 0 {name=p120 lab=C2}
C {ipin.sym} -600 140 0 0 {name=p121 lab=DS}
C {ipin.sym} -600 160 0 0 {name=p122 lab=D0}
C {ipin.sym} -600 180 0 0 {name=p123 lab=D1}
C {ipin.sym} -600 200 0 0 {name=p124 lab=D2}
C {ipin.sym} -600 220 0 0 {name=p125 lab=D3}
C {opin.sym} -600 240 0 0 {name=p126 lab=IFP}
C {opin.sym} -600 260 0 0 {name=p127 lab=IFN}
C {iopin.sym} -600 280 0 0 {name=p128 lab=VDD}
C {iopin.sym} -600 300 0 0 {name=p129 lab=VSS}
