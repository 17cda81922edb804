v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static CMOS inverter for code and sign bits} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=LT w=WINVP ng=NGWINVP m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN l=LT w=WINVN ng=NGWINVN m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 150 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p9 lab=A}
C {opin.sym} -400 20 0 0 {name=p10 lab=Y}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p12 lab=VSS}
