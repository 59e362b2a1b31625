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
L 7 60 0 80 0 {}
L 7 -80 30 -60 30 {}
L 7 -30 50 -30 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=NB dir=in}
B 5 -32.5 67.5 -27.5 72.5 {name=KICK dir=in}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
T {VDD} 5 -47 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {INP +} -55 -37 0 0 0.2 0.2 {}
T {INN -} -55 -7 0 0 0.2 0.2 {}
T {OUT} 55 -7 0 1 0.2 0.2 {}
T {NB} -55 23 0 0 0.2 0.2 {}
T {KICK} -35 32 0 0 0.2 0.2 {}
