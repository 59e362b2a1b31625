v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/bgr.tcl from eldref_bgr.sizing.yaml. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -320 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 240 -320 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 360 -320 0 0 {name=p4 lab=PD}
T {mirror and cascodes} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MA
W=240
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 30 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=MG}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MB
W=240
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=MG}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=M4
W=240
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 30 0 1 {name=l9 lab=D4}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=MG}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 160 0 0 {name=MCA
W=80
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 190 0 1 {name=l13 lab=VA}
C {devices/lab_pin.sym} 20 160 0 0 {name=l14 lab=CG}
C {devices/lab_pin.sym} 60 130 0 1 {name=l15 lab=DA}
C {devices/lab_pin.sym} 60 160 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=MCB
W=80
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 190 0 1 {name=l17 lab=VB}
C {devices/lab_pin.sym} 220 160 0 0 {name=l18 lab=CG}
C {devices/lab_pin.sym} 260 130 0 1 {name=l19 lab=DB}
C {devices/lab_pin.sym} 260 160 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 160 0 0 {name=MC4
W=80
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 190 0 1 {name=l21 lab=VREF}
C {devices/lab_pin.sym} 420 160 0 0 {name=l22 lab=CG}
C {devices/lab_pin.sym} 460 130 0 1 {name=l23 lab=D4}
C {devices/lab_pin.sym} 460 160 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=ML
W=71
L=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 30 0 1 {name=l25 lab=DL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l26 lab=MG}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=MCL
W=24
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 190 0 1 {name=l29 lab=NB}
C {devices/lab_pin.sym} 620 160 0 0 {name=l30 lab=CG}
C {devices/lab_pin.sym} 660 130 0 1 {name=l31 lab=DL}
C {devices/lab_pin.sym} 660 160 0 1 {name=l32 lab=VDD}
T {bias} 900 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=MNB
W=20
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 130 0 1 {name=l33 lab=NB}
C {devices/lab_pin.sym} 920 160 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 960 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 960 160 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=MNCG
W=20
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l37 lab=CG}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=MPCG
W=10
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l41 lab=CG}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l42 lab=CG}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l44 lab=VDD}
T {opamp} 1400 -160 0 0 0.4 0.4 {}
C {eldref_opamp.sym} 1520 80 0 0 {name=XOP
}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1440 50 0 0 {name=l47 lab=VB}
C {devices/lab_pin.sym} 1440 80 0 0 {name=l48 lab=VA}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l49 lab=MG}
C {devices/lab_pin.sym} 1440 110 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1490 150 0 0 {name=l51 lab=KICK}
T {arrays} 1800 -160 0 0 0.4 0.4 {}
C {eldref_pnp_array.sym} 1920 80 0 0 {name=XPNP
}
C {devices/lab_pin.sym} 1840 50 0 0 {name=l52 lab=VA}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l53 lab=E8}
C {devices/lab_pin.sym} 1840 110 0 0 {name=l54 lab=EREF}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l55 lab=VSS}
C {eldref_res_array.sym} 2240 80 0 0 {name=XRES
}
C {devices/lab_pin.sym} 2160 40 0 0 {name=l56 lab=VA}
C {devices/lab_pin.sym} 2160 80 0 0 {name=l57 lab=VB}
C {devices/lab_pin.sym} 2320 40 0 1 {name=l58 lab=E8}
C {devices/lab_pin.sym} 2320 80 0 1 {name=l59 lab=VREF}
C {devices/lab_pin.sym} 2240 170 0 1 {name=l60 lab=VSS}
T {capacitors} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 560 0 0 {name=CC
W=38
L=38
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 40 530 0 1 {name=l61 lab=MG}
C {devices/lab_pin.sym} 40 590 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 560 0 0 {name=CO
W=49
L=49
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 530 0 1 {name=l63 lab=VREF}
C {devices/lab_pin.sym} 240 590 0 1 {name=l64 lab=VSS}
T {power-down} 500 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 560 0 0 {name=MPDI
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 590 0 1 {name=l65 lab=PDB}
C {devices/lab_pin.sym} 520 560 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 560 530 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 560 560 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 720 0 0 {name=MNDI
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 690 0 1 {name=l69 lab=PDB}
C {devices/lab_pin.sym} 520 720 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 560 750 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 560 720 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 560 0 0 {name=MPDM
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 590 0 1 {name=l73 lab=MG}
C {devices/lab_pin.sym} 720 560 0 0 {name=l74 lab=PDB}
C {devices/lab_pin.sym} 760 530 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 760 560 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 560 0 0 {name=MPDC
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 590 0 1 {name=l77 lab=CG}
C {devices/lab_pin.sym} 920 560 0 0 {name=l78 lab=PDB}
C {devices/lab_pin.sym} 960 530 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 960 560 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 720 0 0 {name=MNDN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 690 0 1 {name=l81 lab=NB}
C {devices/lab_pin.sym} 720 720 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 760 750 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 760 720 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 720 0 0 {name=MNDV
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 690 0 1 {name=l85 lab=VREF}
C {devices/lab_pin.sym} 920 720 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 960 750 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 960 720 0 1 {name=l88 lab=VSS}
T {start-up} 0 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1120 0 0 {name=MRA0
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1150 0 1 {name=l89 lab=mra1}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l90 lab=PD}
C {devices/lab_pin.sym} 60 1090 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 60 1120 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1220 0 0 {name=MRA1
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1250 0 1 {name=l93 lab=mra2}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l94 lab=PD}
C {devices/lab_pin.sym} 60 1190 0 1 {name=l95 lab=mra1}
C {devices/lab_pin.sym} 60 1220 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1320 0 0 {name=MRA2
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1350 0 1 {name=l97 lab=mra3}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l98 lab=PD}
C {devices/lab_pin.sym} 60 1290 0 1 {name=l99 lab=mra2}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1420 0 0 {name=MRA3
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1450 0 1 {name=l101 lab=mra4}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l102 lab=PD}
C {devices/lab_pin.sym} 60 1390 0 1 {name=l103 lab=mra3}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1520 0 0 {name=MRA4
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1550 0 1 {name=l105 lab=mra5}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l106 lab=PD}
C {devices/lab_pin.sym} 60 1490 0 1 {name=l107 lab=mra4}
C {devices/lab_pin.sym} 60 1520 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1620 0 0 {name=MRA5
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1650 0 1 {name=l109 lab=mra6}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l110 lab=PD}
C {devices/lab_pin.sym} 60 1590 0 1 {name=l111 lab=mra5}
C {devices/lab_pin.sym} 60 1620 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1720 0 0 {name=MRA6
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1750 0 1 {name=l113 lab=mra7}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l114 lab=PD}
C {devices/lab_pin.sym} 60 1690 0 1 {name=l115 lab=mra6}
C {devices/lab_pin.sym} 60 1720 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1820 0 0 {name=MRA7
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1850 0 1 {name=l117 lab=mra8}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l118 lab=PD}
C {devices/lab_pin.sym} 60 1790 0 1 {name=l119 lab=mra7}
C {devices/lab_pin.sym} 60 1820 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1920 0 0 {name=MRA8
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1950 0 1 {name=l121 lab=mra9}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l122 lab=PD}
C {devices/lab_pin.sym} 60 1890 0 1 {name=l123 lab=mra8}
C {devices/lab_pin.sym} 60 1920 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2020 0 0 {name=MRA9
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2050 0 1 {name=l125 lab=mra10}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l126 lab=PD}
C {devices/lab_pin.sym} 60 1990 0 1 {name=l127 lab=mra9}
C {devices/lab_pin.sym} 60 2020 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2120 0 0 {name=MRA10
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2150 0 1 {name=l129 lab=mra11}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l130 lab=PD}
C {devices/lab_pin.sym} 60 2090 0 1 {name=l131 lab=mra10}
C {devices/lab_pin.sym} 60 2120 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2220 0 0 {name=MRA11
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2250 0 1 {name=l133 lab=mra12}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l134 lab=PD}
C {devices/lab_pin.sym} 60 2190 0 1 {name=l135 lab=mra11}
C {devices/lab_pin.sym} 60 2220 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2320 0 0 {name=MRA12
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2350 0 1 {name=l137 lab=mra13}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l138 lab=PD}
C {devices/lab_pin.sym} 60 2290 0 1 {name=l139 lab=mra12}
C {devices/lab_pin.sym} 60 2320 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2420 0 0 {name=MRA13
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2450 0 1 {name=l141 lab=mra14}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l142 lab=PD}
C {devices/lab_pin.sym} 60 2390 0 1 {name=l143 lab=mra13}
C {devices/lab_pin.sym} 60 2420 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2520 0 0 {name=MRA14
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2550 0 1 {name=l145 lab=mra15}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l146 lab=PD}
C {devices/lab_pin.sym} 60 2490 0 1 {name=l147 lab=mra14}
C {devices/lab_pin.sym} 60 2520 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2620 0 0 {name=MRA15
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2650 0 1 {name=l149 lab=EREF}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l150 lab=PD}
C {devices/lab_pin.sym} 60 2590 0 1 {name=l151 lab=mra15}
C {devices/lab_pin.sym} 60 2620 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1120 0 0 {name=MTA0
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1150 0 1 {name=l153 lab=mta1}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l154 lab=PD}
C {devices/lab_pin.sym} 260 1090 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 260 1120 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1220 0 0 {name=MTA1
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1250 0 1 {name=l157 lab=mta2}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l158 lab=PD}
C {devices/lab_pin.sym} 260 1190 0 1 {name=l159 lab=mta1}
C {devices/lab_pin.sym} 260 1220 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1320 0 0 {name=MTA2
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1350 0 1 {name=l161 lab=mta3}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l162 lab=PD}
C {devices/lab_pin.sym} 260 1290 0 1 {name=l163 lab=mta2}
C {devices/lab_pin.sym} 260 1320 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1420 0 0 {name=MTA3
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1450 0 1 {name=l165 lab=TB}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l166 lab=PD}
C {devices/lab_pin.sym} 260 1390 0 1 {name=l167 lab=mta3}
C {devices/lab_pin.sym} 260 1420 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1120 0 0 {name=MTB
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1090 0 1 {name=l169 lab=TB}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l170 lab=TB}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=MST
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l173 lab=CS}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l174 lab=TB}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1120 0 0 {name=MS1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l177 lab=S}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l178 lab=VA}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l179 lab=CS}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1120 0 0 {name=MS2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1090 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l182 lab=EREF}
C {devices/lab_pin.sym} 1260 1150 0 1 {name=l183 lab=CS}
C {devices/lab_pin.sym} 1260 1120 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 1120 0 0 {name=MSP0
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1150 0 1 {name=l185 lab=msp1}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l186 lab=PD}
C {devices/lab_pin.sym} 460 1090 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 460 1120 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1220 0 0 {name=MSP1
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1250 0 1 {name=l189 lab=msp2}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l190 lab=PD}
C {devices/lab_pin.sym} 460 1190 0 1 {name=l191 lab=msp1}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1320 0 0 {name=MSP2
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1350 0 1 {name=l193 lab=msp3}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l194 lab=PD}
C {devices/lab_pin.sym} 460 1290 0 1 {name=l195 lab=msp2}
C {devices/lab_pin.sym} 460 1320 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1420 0 0 {name=MSP3
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1450 0 1 {name=l197 lab=msp4}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l198 lab=PD}
C {devices/lab_pin.sym} 460 1390 0 1 {name=l199 lab=msp3}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1520 0 0 {name=MSP4
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1550 0 1 {name=l201 lab=msp5}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l202 lab=PD}
C {devices/lab_pin.sym} 460 1490 0 1 {name=l203 lab=msp4}
C {devices/lab_pin.sym} 460 1520 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1620 0 0 {name=MSP5
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l205 lab=msp6}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l206 lab=PD}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l207 lab=msp5}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1720 0 0 {name=MSP6
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1750 0 1 {name=l209 lab=msp7}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l210 lab=PD}
C {devices/lab_pin.sym} 460 1690 0 1 {name=l211 lab=msp6}
C {devices/lab_pin.sym} 460 1720 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1820 0 0 {name=MSP7
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l213 lab=S}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l214 lab=PD}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l215 lab=msp7}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MV1P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l217 lab=S1}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l218 lab=S}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1460 0 0 {name=MV1N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l221 lab=S1}
C {devices/lab_pin.sym} 620 1460 0 0 {name=l222 lab=S}
C {devices/lab_pin.sym} 660 1490 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 660 1460 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MN1P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l225 lab=KX}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l226 lab=S1}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1460 0 0 {name=MN2P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1490 0 1 {name=l229 lab=KICK}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l230 lab=PD}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l231 lab=KX}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1460 0 0 {name=MN1N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l233 lab=KICK}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l234 lab=S1}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1060 1460 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1460 0 0 {name=MN2N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l237 lab=KICK}
C {devices/lab_pin.sym} 1220 1460 0 0 {name=l238 lab=PD}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1260 1460 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1640 0 0 {name=MKM
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1610 0 1 {name=l241 lab=MG}
C {devices/lab_pin.sym} 1020 1640 0 0 {name=l242 lab=KICK}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1060 1640 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1640 0 0 {name=MKC
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1610 0 1 {name=l245 lab=CG}
C {devices/lab_pin.sym} 1220 1640 0 0 {name=l246 lab=KICK}
C {devices/lab_pin.sym} 1260 1670 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1260 1640 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=MSPD
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l249 lab=S}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l250 lab=PDB}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l252 lab=VDD}
