v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
T {scm_mirror} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 84 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {G1} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=G1 dir=in}
L 4 -80 -40 -60 -40 {}
T {LO} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LO dir=in}
L 4 -80 -20 -60 -20 {}
T {LOB} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LOB dir=in}
L 4 -80 0 -60 0 {}
T {LOBN} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=LOBN dir=in}
L 4 -80 20 -60 20 {}
T {C0} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=C0 dir=in}
L 4 -80 40 -60 40 {}
T {C1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=C1 dir=in}
L 4 -80 60 -60 60 {}
T {C2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=C2 dir=in}
L 4 60 -60 80 -60 {}
T {OUT} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT dir=out}
L 4 60 -40 80 -40 {}
T {VDD} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 60 -20 80 -20 {}
T {VSS} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
