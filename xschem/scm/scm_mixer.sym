v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -130 60 130 {}
T {scm_mixer} -50 -150 0 0 0.25 0.25 {}
T {@name} -50 134 0 0 0.2 0.2 {}
L 4 -80 -110 -60 -110 {}
T {RFP} -55 -116 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=RFP dir=in}
L 4 -80 -90 -60 -90 {}
T {RFN} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=RFN dir=in}
L 4 -80 -70 -60 -70 {}
T {LOP} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=LOP dir=in}
L 4 -80 -50 -60 -50 {}
T {LON} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=LON dir=in}
L 4 -80 -30 -60 -30 {}
T {C0} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=C0 dir=in}
L 4 -80 -10 -60 -10 {}
T {C1} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=C1 dir=in}
L 4 -80 10 -60 10 {}
T {C2} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=C2 dir=in}
L 4 -80 30 -60 30 {}
T {DS} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=DS dir=in}
L 4 -80 50 -60 50 {}
T {D0} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=D0 dir=in}
L 4 -80 70 -60 70 {}
T {D1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=D1 dir=in}
L 4 -80 90 -60 90 {}
T {D2} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=D2 dir=in}
L 4 -80 110 -60 110 {}
T {D3} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=D3 dir=in}
L 4 60 -110 80 -110 {}
T {IFP} 55 -116 0 1 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=IFP dir=out}
L 4 60 -90 80 -90 {}
T {IFN} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=IFN dir=out}
L 4 60 -70 80 -70 {}
T {VDD} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=VDD dir=inout}
L 4 60 -50 80 -50 {}
T {VSS} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VSS dir=inout}
