v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
L 7 0 -50 0 -30 {}
L 7 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=MG dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VDD dir=inout}
T {@symname} -35 -55 0 0 0.25 0.25 {}
T {@name} 45 -55 0 0 0.25 0.25 {}
T {MG} 5 -27 0 0 0.2 0.2 {}
T {VDD} 5 12 0 0 0.2 0.2 {}
