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
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 0 -60 0 {}
L 7 -80 30 -60 30 {}
L 7 60 -30 80 -30 {}
L 7 60 0 80 0 {}
L 7 60 30 80 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=MG dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CG dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=NB dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=VA dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VREF dir=out}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
T {VDD} 5 -47 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {MG} -55 -37 0 0 0.2 0.2 {}
T {CG} -55 -7 0 0 0.2 0.2 {}
T {NB} -55 23 0 0 0.2 0.2 {}
T {VA} 55 -37 0 1 0.2 0.2 {}
T {VB} 55 -7 0 1 0.2 0.2 {}
T {VREF} 55 23 0 1 0.2 0.2 {}
