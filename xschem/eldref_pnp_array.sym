v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 0 -60 0 {}
L 7 -80 30 -60 30 {}
L 7 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=E1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=E8 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=EREF dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
T {E1} -55 -37 0 0 0.2 0.2 {}
T {E8} -55 -7 0 0 0.2 0.2 {}
T {EREF} -55 23 0 0 0.2 0.2 {}
T {VSS} -12 32 0 0 0.2 0.2 {}
