v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
T {scm_mirror} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 74 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
T {G1} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=G1 dir=in}
L 4 -80 -30 -60 -30 {}
T {LO} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=LO dir=in}
L 4 -80 -10 -60 -10 {}
T {LOB} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=LOB dir=in}
L 4 -80 10 -60 10 {}
T {C0} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=C0 dir=in}
L 4 -80 30 -60 30 {}
T {C1} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=C1 dir=in}
L 4 -80 50 -60 50 {}
T {C2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=C2 dir=in}
L 4 60 -50 80 -50 {}
T {OUT} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT dir=out}
L 4 60 -30 80 -30 {}
T {VDD} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VDD dir=inout}
L 4 60 -10 80 -10 {}
T {VSS} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VSS dir=inout}
