v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/opamp.tcl from eldref_bgr.sizing.yaml. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 240 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 360 -320 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 480 -320 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 600 -320 0 0 {name=p6 lab=NB}
C {devices/ipin.sym} 720 -320 0 0 {name=p7 lab=KICK}
T {input pair and tail} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=MIN1
W=128
L=2.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=F1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 60 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MIN2
W=128
L=2.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=F2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 180 0 0 {name=MT
W=20
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 150 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 120 180 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 160 210 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 160 180 0 1 {name=l12 lab=VSS}
T {folded cascode} 500 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MF1
W=94
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 30 0 1 {name=l13 lab=F1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 560 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=MF2
W=94
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 30 0 1 {name=l17 lab=F2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 760 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 160 0 0 {name=MFC1
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 190 0 1 {name=l21 lab=O1}
C {devices/lab_pin.sym} 520 160 0 0 {name=l22 lab=PCB}
C {devices/lab_pin.sym} 560 130 0 1 {name=l23 lab=F1}
C {devices/lab_pin.sym} 560 160 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 160 0 0 {name=MFC2
W=40
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 190 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 720 160 0 0 {name=l26 lab=PCB}
C {devices/lab_pin.sym} 760 130 0 1 {name=l27 lab=F2}
C {devices/lab_pin.sym} 760 160 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=MNC1
W=80
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 290 0 1 {name=l29 lab=O1}
C {devices/lab_pin.sym} 520 320 0 0 {name=l30 lab=NCB}
C {devices/lab_pin.sym} 560 350 0 1 {name=l31 lab=M1}
C {devices/lab_pin.sym} 560 320 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=MNC2
W=80
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 290 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 720 320 0 0 {name=l34 lab=NCB}
C {devices/lab_pin.sym} 760 350 0 1 {name=l35 lab=M2}
C {devices/lab_pin.sym} 760 320 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 480 0 0 {name=MNM1
W=80
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 450 0 1 {name=l37 lab=M1}
C {devices/lab_pin.sym} 520 480 0 0 {name=l38 lab=O1}
C {devices/lab_pin.sym} 560 510 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 560 480 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 480 0 0 {name=MNM2
W=80
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 450 0 1 {name=l41 lab=M2}
C {devices/lab_pin.sym} 720 480 0 0 {name=l42 lab=O1}
C {devices/lab_pin.sym} 760 510 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 760 480 0 1 {name=l44 lab=VSS}
T {cascode bias} 1000 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPPC
W=10
L=12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l45 lab=PCB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l46 lab=PCB}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 180 0 0 {name=MNPC
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l49 lab=PCB}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPNC
W=47
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l53 lab=NCB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 180 0 0 {name=MNNC
W=10
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l57 lab=NCB}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l58 lab=NCB}
C {devices/lab_pin.sym} 1260 210 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l60 lab=VSS}
T {start-up} 1500 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=MKO
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l62 lab=KICK}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l63 lab=O1}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l64 lab=VSS}
