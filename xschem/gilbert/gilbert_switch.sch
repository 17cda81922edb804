v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One switch of the Gilbert quad (its own cell: the harness senses its drain and source currents)} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=LSW w=WSW ng=NGWSW m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p5 lab=G}
C {iopin.sym} -400 20 0 0 {name=p6 lab=S}
C {iopin.sym} -400 40 0 0 {name=p7 lab=D}
C {iopin.sym} -400 60 0 0 {name=p8 lab=VSS}
