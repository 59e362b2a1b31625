v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/pnp_array.tcl from views/eldref_bgr.sizing.yaml. Edit the script, not this file.} -40 -160 0 0 0.4 0.4 {}
T {Q1 and the Q8 units form the 1 : 8 pair, QREF feeds the start-up, QD_* are shorted dummies.} -40 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 -40 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} -40 -10 0 0 {name=p2 lab=E8}
C {devices/iopin.sym} -40 20 0 0 {name=p3 lab=EREF}
C {devices/iopin.sym} -40 50 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 160 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l1 lab=E1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 180 30 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 0 0 0 {name=Q8_0
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l4 lab=E8}
C {devices/lab_pin.sym} 340 0 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 0 0 0 {name=Q8_1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l7 lab=E8}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 580 30 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 0 0 0 {name=Q8_2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l10 lab=E8}
C {devices/lab_pin.sym} 740 0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 0 0 0 {name=Q8_3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=E8}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 160 160 0 0 {name=Q8_4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 130 0 1 {name=l16 lab=E8}
C {devices/lab_pin.sym} 140 160 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 180 190 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 160 0 0 {name=Q8_5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 130 0 1 {name=l19 lab=E8}
C {devices/lab_pin.sym} 340 160 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 380 190 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 160 0 0 {name=Q8_6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 130 0 1 {name=l22 lab=E8}
C {devices/lab_pin.sym} 540 160 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 580 190 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 160 0 0 {name=Q8_7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 130 0 1 {name=l25 lab=E8}
C {devices/lab_pin.sym} 740 160 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 780 190 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 160 0 0 {name=QREF
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 130 0 1 {name=l28 lab=EREF}
C {devices/lab_pin.sym} 940 160 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 980 190 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 160 320 0 0 {name=QD_0
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 140 320 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 180 350 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 320 0 0 {name=QD_1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 290 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 340 320 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 380 350 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 320 0 0 {name=QD_2
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 290 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 540 320 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 350 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 320 0 0 {name=QD_3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 290 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 740 320 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 780 350 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 320 0 0 {name=QD_4
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 290 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 940 320 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 980 350 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 160 480 0 0 {name=QD_5
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 450 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 140 480 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 180 510 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 480 0 0 {name=QD_6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 450 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 340 480 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 380 510 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 480 0 0 {name=QD_7
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 450 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 540 480 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 580 510 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 480 0 0 {name=QD_8
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 450 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 780 510 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 480 0 0 {name=QD_9
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 450 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 940 480 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 980 510 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 160 640 0 0 {name=QD_10
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 180 610 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 140 640 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 180 670 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 360 640 0 0 {name=QD_11
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 610 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 340 640 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 380 670 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 640 0 0 {name=QD_12
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 610 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 540 640 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 580 670 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 640 0 0 {name=QD_13
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 610 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 740 640 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 780 670 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 960 640 0 0 {name=QD_14
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 980 610 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 940 640 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 980 670 0 1 {name=l75 lab=VSS}
