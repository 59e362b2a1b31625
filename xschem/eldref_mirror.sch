v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/mirror.tcl from eldref_bgr.sizing.yaml. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 240 -320 0 0 {name=p3 lab=MG}
C {devices/iopin.sym} 360 -320 0 0 {name=p4 lab=CG}
C {devices/iopin.sym} 480 -320 0 0 {name=p5 lab=NB}
C {devices/opin.sym} 600 -320 0 0 {name=p6 lab=VA}
C {devices/opin.sym} 720 -320 0 0 {name=p7 lab=VB}
C {devices/opin.sym} 840 -320 0 0 {name=p8 lab=VREF}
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
W=160
L=1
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
W=160
L=1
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
W=160
L=1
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
W=47.5
L=1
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
