v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 0 -60 0 {}
L 7 -80 30 -60 30 {}
L 7 60 -60 80 -60 {}
L 7 60 -30 80 -30 {}
L 7 60 0 80 0 {}
L 7 60 30 80 30 {}
L 7 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PD dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VA dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=EREF dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=MG dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=CG dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=NB dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VREF dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=KICK dir=out}
T {@symname} -55 -105 0 0 0.25 0.25 {}
T {@name} 65 -105 0 0 0.25 0.25 {}
T {VDD} 5 -77 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {PD} -55 -37 0 0 0.2 0.2 {}
T {VA} -55 -7 0 0 0.2 0.2 {}
T {EREF} -55 23 0 0 0.2 0.2 {}
T {MG} 55 -67 0 1 0.2 0.2 {}
T {CG} 55 -37 0 1 0.2 0.2 {}
T {NB} 55 -7 0 1 0.2 0.2 {}
T {VREF} 55 23 0 1 0.2 0.2 {}
T {KICK} 55 53 0 1 0.2 0.2 {}
