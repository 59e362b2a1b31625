v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/startup.tcl from eldref_bgr.sizing.yaml. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 240 -320 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 360 -320 0 0 {name=p4 lab=VA}
C {devices/iopin.sym} 480 -320 0 0 {name=p5 lab=EREF}
C {devices/iopin.sym} 600 -320 0 0 {name=p6 lab=MG}
C {devices/iopin.sym} 720 -320 0 0 {name=p7 lab=CG}
C {devices/iopin.sym} 840 -320 0 0 {name=p8 lab=NB}
C {devices/iopin.sym} 960 -320 0 0 {name=p9 lab=VREF}
C {devices/opin.sym} 1080 -320 0 0 {name=p10 lab=KICK}
T {power-down} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPDI
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 30 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=MNDI
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 130 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 20 160 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 60 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 60 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPDM
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 30 0 1 {name=l9 lab=MG}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MPDC
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 30 0 1 {name=l13 lab=CG}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MNDN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 130 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 220 160 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 260 190 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 260 160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MNDV
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 130 0 1 {name=l21 lab=VREF}
C {devices/lab_pin.sym} 420 160 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 460 190 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 460 160 0 1 {name=l24 lab=VSS}
T {start-up} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 560 0 0 {name=MRA0
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 590 0 1 {name=l25 lab=mra1}
C {devices/lab_pin.sym} 20 560 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 60 530 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 60 560 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 660 0 0 {name=MRA1
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 690 0 1 {name=l29 lab=mra2}
C {devices/lab_pin.sym} 20 660 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 60 630 0 1 {name=l31 lab=mra1}
C {devices/lab_pin.sym} 60 660 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 760 0 0 {name=MRA2
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 790 0 1 {name=l33 lab=mra3}
C {devices/lab_pin.sym} 20 760 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 60 730 0 1 {name=l35 lab=mra2}
C {devices/lab_pin.sym} 60 760 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 860 0 0 {name=MRA3
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 890 0 1 {name=l37 lab=mra4}
C {devices/lab_pin.sym} 20 860 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 60 830 0 1 {name=l39 lab=mra3}
C {devices/lab_pin.sym} 60 860 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 960 0 0 {name=MRA4
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 990 0 1 {name=l41 lab=mra5}
C {devices/lab_pin.sym} 20 960 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 60 930 0 1 {name=l43 lab=mra4}
C {devices/lab_pin.sym} 60 960 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1060 0 0 {name=MRA5
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1090 0 1 {name=l45 lab=mra6}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l46 lab=PD}
C {devices/lab_pin.sym} 60 1030 0 1 {name=l47 lab=mra5}
C {devices/lab_pin.sym} 60 1060 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1160 0 0 {name=MRA6
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1190 0 1 {name=l49 lab=mra7}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l50 lab=PD}
C {devices/lab_pin.sym} 60 1130 0 1 {name=l51 lab=mra6}
C {devices/lab_pin.sym} 60 1160 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1260 0 0 {name=MRA7
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1290 0 1 {name=l53 lab=mra8}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l55 lab=mra7}
C {devices/lab_pin.sym} 60 1260 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1360 0 0 {name=MRA8
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1390 0 1 {name=l57 lab=mra9}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l58 lab=PD}
C {devices/lab_pin.sym} 60 1330 0 1 {name=l59 lab=mra8}
C {devices/lab_pin.sym} 60 1360 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1460 0 0 {name=MRA9
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1490 0 1 {name=l61 lab=mra10}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l62 lab=PD}
C {devices/lab_pin.sym} 60 1430 0 1 {name=l63 lab=mra9}
C {devices/lab_pin.sym} 60 1460 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1560 0 0 {name=MRA10
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1590 0 1 {name=l65 lab=mra11}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l67 lab=mra10}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1660 0 0 {name=MRA11
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1690 0 1 {name=l69 lab=mra12}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 60 1630 0 1 {name=l71 lab=mra11}
C {devices/lab_pin.sym} 60 1660 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1760 0 0 {name=MRA12
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1790 0 1 {name=l73 lab=mra13}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 60 1730 0 1 {name=l75 lab=mra12}
C {devices/lab_pin.sym} 60 1760 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1860 0 0 {name=MRA13
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1890 0 1 {name=l77 lab=mra14}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 60 1830 0 1 {name=l79 lab=mra13}
C {devices/lab_pin.sym} 60 1860 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1960 0 0 {name=MRA14
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1990 0 1 {name=l81 lab=mra15}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 60 1930 0 1 {name=l83 lab=mra14}
C {devices/lab_pin.sym} 60 1960 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 2060 0 0 {name=MRA15
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 2090 0 1 {name=l85 lab=EREF}
C {devices/lab_pin.sym} 20 2060 0 0 {name=l86 lab=PD}
C {devices/lab_pin.sym} 60 2030 0 1 {name=l87 lab=mra15}
C {devices/lab_pin.sym} 60 2060 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MTA0
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 590 0 1 {name=l89 lab=mta1}
C {devices/lab_pin.sym} 220 560 0 0 {name=l90 lab=PD}
C {devices/lab_pin.sym} 260 530 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 260 560 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 660 0 0 {name=MTA1
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 690 0 1 {name=l93 lab=mta2}
C {devices/lab_pin.sym} 220 660 0 0 {name=l94 lab=PD}
C {devices/lab_pin.sym} 260 630 0 1 {name=l95 lab=mta1}
C {devices/lab_pin.sym} 260 660 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MTA2
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 790 0 1 {name=l97 lab=mta3}
C {devices/lab_pin.sym} 220 760 0 0 {name=l98 lab=PD}
C {devices/lab_pin.sym} 260 730 0 1 {name=l99 lab=mta2}
C {devices/lab_pin.sym} 260 760 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 860 0 0 {name=MTA3
W=0.42
L=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 890 0 1 {name=l101 lab=TB}
C {devices/lab_pin.sym} 220 860 0 0 {name=l102 lab=PD}
C {devices/lab_pin.sym} 260 830 0 1 {name=l103 lab=mta3}
C {devices/lab_pin.sym} 260 860 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MTB
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 530 0 1 {name=l105 lab=TB}
C {devices/lab_pin.sym} 620 560 0 0 {name=l106 lab=TB}
C {devices/lab_pin.sym} 660 590 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 660 560 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MST
W=1
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 530 0 1 {name=l109 lab=CS}
C {devices/lab_pin.sym} 820 560 0 0 {name=l110 lab=TB}
C {devices/lab_pin.sym} 860 590 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 860 560 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=MS1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l113 lab=S}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l114 lab=VA}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l115 lab=CS}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 0 {name=MS2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l118 lab=EREF}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l119 lab=CS}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 560 0 0 {name=MSP0
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 590 0 1 {name=l121 lab=msp1}
C {devices/lab_pin.sym} 420 560 0 0 {name=l122 lab=PD}
C {devices/lab_pin.sym} 460 530 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 460 560 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 660 0 0 {name=MSP1
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 690 0 1 {name=l125 lab=msp2}
C {devices/lab_pin.sym} 420 660 0 0 {name=l126 lab=PD}
C {devices/lab_pin.sym} 460 630 0 1 {name=l127 lab=msp1}
C {devices/lab_pin.sym} 460 660 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 760 0 0 {name=MSP2
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 790 0 1 {name=l129 lab=msp3}
C {devices/lab_pin.sym} 420 760 0 0 {name=l130 lab=PD}
C {devices/lab_pin.sym} 460 730 0 1 {name=l131 lab=msp2}
C {devices/lab_pin.sym} 460 760 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 860 0 0 {name=MSP3
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 890 0 1 {name=l133 lab=msp4}
C {devices/lab_pin.sym} 420 860 0 0 {name=l134 lab=PD}
C {devices/lab_pin.sym} 460 830 0 1 {name=l135 lab=msp3}
C {devices/lab_pin.sym} 460 860 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 960 0 0 {name=MSP4
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 990 0 1 {name=l137 lab=msp5}
C {devices/lab_pin.sym} 420 960 0 0 {name=l138 lab=PD}
C {devices/lab_pin.sym} 460 930 0 1 {name=l139 lab=msp4}
C {devices/lab_pin.sym} 460 960 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1060 0 0 {name=MSP5
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1090 0 1 {name=l141 lab=msp6}
C {devices/lab_pin.sym} 420 1060 0 0 {name=l142 lab=PD}
C {devices/lab_pin.sym} 460 1030 0 1 {name=l143 lab=msp5}
C {devices/lab_pin.sym} 460 1060 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1160 0 0 {name=MSP6
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1190 0 1 {name=l145 lab=msp7}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l146 lab=PD}
C {devices/lab_pin.sym} 460 1130 0 1 {name=l147 lab=msp6}
C {devices/lab_pin.sym} 460 1160 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1260 0 0 {name=MSP7
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1290 0 1 {name=l149 lab=S}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l150 lab=PD}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l151 lab=msp7}
C {devices/lab_pin.sym} 460 1260 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 740 0 0 {name=MV1P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 770 0 1 {name=l153 lab=S1}
C {devices/lab_pin.sym} 620 740 0 0 {name=l154 lab=S}
C {devices/lab_pin.sym} 660 710 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 660 740 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=MV1N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 870 0 1 {name=l157 lab=S1}
C {devices/lab_pin.sym} 620 900 0 0 {name=l158 lab=S}
C {devices/lab_pin.sym} 660 930 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 660 900 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 740 0 0 {name=MN1P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 770 0 1 {name=l161 lab=KX}
C {devices/lab_pin.sym} 820 740 0 0 {name=l162 lab=S1}
C {devices/lab_pin.sym} 860 710 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 860 740 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MN2P
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 930 0 1 {name=l165 lab=KICK}
C {devices/lab_pin.sym} 820 900 0 0 {name=l166 lab=PD}
C {devices/lab_pin.sym} 860 870 0 1 {name=l167 lab=KX}
C {devices/lab_pin.sym} 860 900 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MN1N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l169 lab=KICK}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l170 lab=S1}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=MN2N
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l173 lab=KICK}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l174 lab=PD}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1080 0 0 {name=MKM
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1050 0 1 {name=l177 lab=MG}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l178 lab=KICK}
C {devices/lab_pin.sym} 1060 1110 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1060 1080 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1080 0 0 {name=MKC
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1050 0 1 {name=l181 lab=CG}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l182 lab=KICK}
C {devices/lab_pin.sym} 1260 1110 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1260 1080 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 740 0 0 {name=MSPD
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l185 lab=S}
C {devices/lab_pin.sym} 1420 740 0 0 {name=l186 lab=PDB}
C {devices/lab_pin.sym} 1460 710 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1460 740 0 1 {name=l188 lab=VDD}
