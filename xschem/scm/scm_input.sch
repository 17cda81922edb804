v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer input: cmim DC block, diode M1 (4 units), PMOS bias source (4 units), matched source switches} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB model=cap_cmim w=WCRF l=WCRF m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=G1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RF}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=LM w=WU ng=NGWU m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 200 0 0 {name=l4 sig_type=std_logic lab=G1}
C {lab_pin.sym} 220 230 0 0 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MS1 l=LSS w=WSS ng=NGWSS m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 350 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 380 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=LP w=WPU ng=NGWPU m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=SP}
C {lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MPS l=LSS w=WPSS ng=NGWPSS m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 0 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 380 -150 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -180 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p19 lab=RF}
C {ipin.sym} -400 20 0 0 {name=p20 lab=PB}
C {opin.sym} -400 40 0 0 {name=p21 lab=G1}
C {iopin.sym} -400 60 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p23 lab=VSS}
