v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
T {lo_negshift} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 54 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {LO} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=LO dir=in}
L 4 -80 -10 -60 -10 {}
T {LOB} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=LOB dir=in}
L 4 60 -30 80 -30 {}
T {LON} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=LON dir=out}
L 4 60 -10 80 -10 {}
T {LOBN} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=LOBN dir=out}
L 4 60 10 80 10 {}
T {VDD} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 30 80 30 {}
T {VSS} 55 24 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
