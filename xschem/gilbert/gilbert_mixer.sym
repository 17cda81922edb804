v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
T {gilbert_mixer} -50 -120 0 0 0.25 0.25 {}
T {@name} -50 104 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {RFP} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=RFP dir=in}
L 4 -80 -60 -60 -60 {}
T {RFN} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RFN dir=in}
L 4 -80 -40 -60 -40 {}
T {LOP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LOP dir=in}
L 4 -80 -20 -60 -20 {}
T {LON} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LON dir=in}
L 4 -80 0 -60 0 {}
T {DS} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DS dir=in}
L 4 -80 20 -60 20 {}
T {D0} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D0 dir=in}
L 4 -80 40 -60 40 {}
T {D1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D1 dir=in}
L 4 -80 60 -60 60 {}
T {D2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D2 dir=in}
L 4 -80 80 -60 80 {}
T {D3} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D3 dir=in}
L 4 60 -80 80 -80 {}
T {IFP} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=IFP dir=out}
L 4 60 -60 80 -60 {}
T {IFN} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IFN dir=out}
L 4 60 -40 80 -40 {}
T {VDD} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 60 -20 80 -20 {}
T {VSS} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
