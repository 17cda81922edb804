v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
T {gilbert_switch} -50 -50 0 0 0.25 0.25 {}
T {@name} -50 34 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {G} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=G dir=in}
L 4 -80 10 -60 10 {}
T {S} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S dir=inout}
L 4 60 -10 80 -10 {}
T {D} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=D dir=inout}
L 4 60 10 80 10 {}
T {VSS} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
