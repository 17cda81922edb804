v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-balanced Gilbert cell with PMOS current reuse (RF-driven MRU*) and current bleeding (DC MBL*) into the quad tail nodes XP/XN; rppd loads to VDD; quad driven by the LO sine through cmim, biased at VLOCM (switch replica on rppd at V_X); bleeder gates VBB from the IF common-mode loop} 0 -200 0 0 0.3 0.3 {}
C {scm/bias_gen.sym} 0 0 0 0 {name=XBIAS}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {scm/offset_dac.sym} 1300 900 0 0 {name=XDAC}
C {lab_pin.sym} 1220 850 0 0 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 870 0 0 {name=l5 sig_type=std_logic lab=DS}
C {lab_pin.sym} 1220 890 0 0 {name=l6 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1220 910 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 930 0 0 {name=l8 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 950 0 0 {name=l9 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1380 850 0 0 {name=l10 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1380 870 0 0 {name=l11 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1380 890 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 910 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MGNP l=LGN w=WGN ng=NGWGN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 400 0 0 {name=l15 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 320 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MGNN l=LGN w=WGN ng=NGWGN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 400 0 0 {name=l19 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 520 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MRUP l=LGP w=WGP ng=NGWGP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 200 0 0 {name=l23 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 320 170 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MRUN l=LGP w=WGP ng=NGWGP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l26 sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 200 0 0 {name=l27 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 520 170 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 200 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MBLP l=LBL w=WBL ng=NGWBL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l30 sig_type=std_logic lab=XP}
C {lab_pin.sym} 680 200 0 0 {name=l31 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 720 170 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 200 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MBLN l=LBL w=WBL ng=NGWBL m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l34 sig_type=std_logic lab=XN}
C {lab_pin.sym} 880 200 0 0 {name=l35 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 920 170 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 200 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CRNP model=cap_cmim w=WGCRF l=WGCRF m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l38 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 100 630 0 0 {name=l39 sig_type=std_logic lab=GNP}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CRNN model=cap_cmim w=WGCRF l=WGCRF m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l40 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 200 630 0 0 {name=l41 sig_type=std_logic lab=GNN}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CRPP model=cap_cmim w=WGCRP l=WGCRP m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l42 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 300 630 0 0 {name=l43 sig_type=std_logic lab=GPP}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CRPN model=cap_cmim w=WGCRP l=WGCRP m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l44 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 400 630 0 0 {name=l45 sig_type=std_logic lab=GPN}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RBNP w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 630 0 0 {name=l47 sig_type=std_logic lab=GNP}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RBNN w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 630 0 0 {name=l49 sig_type=std_logic lab=GNN}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=RBPP w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 630 0 0 {name=l51 sig_type=std_logic lab=GPP}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RBPN w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 630 0 0 {name=l53 sig_type=std_logic lab=GPN}
C {gilbert/gilbert_switch.sym} 300 800 0 0 {name=XS1}
C {lab_pin.sym} 220 790 0 0 {name=l54 sig_type=std_logic lab=LGP}
C {lab_pin.sym} 220 810 0 0 {name=l55 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 790 0 0 {name=l56 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 380 810 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {gilbert/gilbert_switch.sym} 550 800 0 0 {name=XS2}
C {lab_pin.sym} 470 790 0 0 {name=l58 sig_type=std_logic lab=LGN}
C {lab_pin.sym} 470 810 0 0 {name=l59 sig_type=std_logic lab=XP}
C {lab_pin.sym} 630 790 0 0 {name=l60 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 630 810 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {gilbert/gilbert_switch.sym} 800 800 0 0 {name=XS3}
C {lab_pin.sym} 720 790 0 0 {name=l62 sig_type=std_logic lab=LGN}
C {lab_pin.sym} 720 810 0 0 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 880 790 0 0 {name=l64 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 880 810 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {gilbert/gilbert_switch.sym} 1050 800 0 0 {name=XS4}
C {lab_pin.sym} 970 790 0 0 {name=l66 sig_type=std_logic lab=LGP}
C {lab_pin.sym} 970 810 0 0 {name=l67 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1130 790 0 0 {name=l68 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1130 810 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CLOP model=cap_cmim w=WGCLO l=WGCLO m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l70 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 300 1030 0 0 {name=l71 sig_type=std_logic lab=LGP}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CLON model=cap_cmim w=WGCLO l=WGCLO m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l72 sig_type=std_logic lab=LON}
C {lab_pin.sym} 400 1030 0 0 {name=l73 sig_type=std_logic lab=LGN}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=RLOP w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 970 0 0 {name=l74 sig_type=std_logic lab=VLOCM}
C {lab_pin.sym} 500 1030 0 0 {name=l75 sig_type=std_logic lab=LGP}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RLON w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l76 sig_type=std_logic lab=VLOCM}
C {lab_pin.sym} 600 1030 0 0 {name=l77 sig_type=std_logic lab=LGN}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=CDLO model=cap_cmim w=WCD l=WCD m=1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l78 sig_type=std_logic lab=VLOCM}
C {lab_pin.sym} 700 1030 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RLP w=RGLW l=RGLL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 430 0 0 {name=l81 sig_type=std_logic lab=IFP}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RLN w=RGLW l=RGLL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 430 0 0 {name=l83 sig_type=std_logic lab=IFN}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CIF model=cap_cmim w=WGCIF l=WGCIF m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l84 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1300 430 0 0 {name=l85 sig_type=std_logic lab=IFN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MRPN l=LP w=WGRPN ng=NGWGRPN m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 200 0 0 {name=l87 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 170 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MRN l=LGN w=WGRN ng=NGWGRN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 400 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MRSP l=LGN w=WGRS ng=NGWGRS m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 400 0 0 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 430 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MRP l=LGP w=WGRP ng=NGWGRP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 200 0 0 {name=l99 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 170 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 200 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {scm/cmfb_ota.sym} 1900 700 0 0 {name=XCMFB}
C {lab_pin.sym} 1820 680 0 0 {name=l102 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 700 0 0 {name=l103 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1820 720 0 0 {name=l104 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1980 680 0 0 {name=l105 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1980 700 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 720 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 1000 0 0 {name=RCMP w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 970 0 0 {name=l108 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 1700 1030 0 0 {name=l109 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RCMN w=RGBW l=RGBL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l110 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 1800 1030 0 0 {name=l111 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/rppd.sym} 1900 1000 0 0 {name=RV1 w=RGBW l=RV1L model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 970 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 1030 0 0 {name=l113 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RV2 w=RGBW l=RV2L model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l114 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2000 1030 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RTOP w=RXW l=RTOPL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 230 0 0 {name=l117 sig_type=std_logic lab=VLOCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MRSW l=LSW w=WGRSW ng=NGWGRSW m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l118 sig_type=std_logic lab=VLOCM}
C {lab_pin.sym} 2080 400 0 0 {name=l119 sig_type=std_logic lab=VLOCM}
C {lab_pin.sym} 2120 430 0 0 {name=l120 sig_type=std_logic lab=SX}
C {lab_pin.sym} 2120 400 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RX w=RXW l=RXL model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l122 sig_type=std_logic lab=SX}
C {lab_pin.sym} 2100 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p124 lab=RFP}
C {ipin.sym} -600 20 0 0 {name=p125 lab=RFN}
C {ipin.sym} -600 40 0 0 {name=p126 lab=LOP}
C {ipin.sym} -600 60 0 0 {name=p127 lab=LON}
C {ipin.sym} -600 80 0 0 {name=p128 lab=DS}
C {ipin.sym} -600 100 0 0 {name=p129 lab=D0}
C {ipin.sym} -600 120 0 0 {name=p130 lab=D1}
C {ipin.sym} -600 140 0 0 {name=p131 lab=D2}
C {ipin.sym} -600 160 0 0 {name=p132 lab=D3}
C {opin.sym} -600 180 0 0 {name=p133 lab=IFP}
C {opin.sym} -600 200 0 0 {name=p134 lab=IFN}
C {iopin.sym} -600 220 0 0 {name=p135 lab=VDD}
C {iopin.sym} -600 240 0 0 {name=p136 lab=VSS}
