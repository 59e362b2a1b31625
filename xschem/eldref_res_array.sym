v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 70 0 90 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VA dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VB dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=E8 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VREF dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -55 -95 0 0 0.3 0.3 {}
T {@name} -55 75 0 0 0.25 0.25 {}
T {VA} -55 -47 0 0 0.2 0.2 {}
T {VB} -55 -7 0 0 0.2 0.2 {}
T {E8} 55 -47 0 1 0.2 0.2 {}
T {VREF} 55 -7 0 1 0.2 0.2 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
