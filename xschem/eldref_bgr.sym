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
L 7 60 0 80 0 {}
L 7 -80 0 -60 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VREF dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
T {VDD} 5 -47 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {VREF} 55 -7 0 1 0.2 0.2 {}
T {PD} -55 -7 0 0 0.2 0.2 {}
