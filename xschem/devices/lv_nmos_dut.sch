v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device under test for characterisation: one sg13_lv_nmos, sized by global .param W L NG} -160 -140 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=D}
N -20 0 -60 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 0 60 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=L w=W ng=NG m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -60 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 60 0 0 {name=p3 lab=S}
C {iopin.sym} 60 0 0 0 {name=p4 lab=B}
