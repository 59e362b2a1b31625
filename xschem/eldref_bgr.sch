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
C {eldref_mirror.sym} 120 80 0 0 {name=XMIR
}
C {devices/lab_pin.sym} 120 10 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 150 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 40 50 0 0 {name=l3 lab=MG}
C {devices/lab_pin.sym} 40 80 0 0 {name=l4 lab=CG}
C {devices/lab_pin.sym} 40 110 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 200 50 0 1 {name=l6 lab=VA}
C {devices/lab_pin.sym} 200 80 0 1 {name=l7 lab=VB}
C {devices/lab_pin.sym} 200 110 0 1 {name=l8 lab=VREF}
T {opamp} 400 -160 0 0 0.4 0.4 {}
C {eldref_opamp.sym} 520 80 0 0 {name=XOP
}
C {devices/lab_pin.sym} 520 10 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 520 150 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 440 50 0 0 {name=l11 lab=VB}
C {devices/lab_pin.sym} 440 80 0 0 {name=l12 lab=VA}
C {devices/lab_pin.sym} 600 80 0 1 {name=l13 lab=MG}
C {devices/lab_pin.sym} 440 110 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 490 150 0 0 {name=l15 lab=KICK}
T {arrays} 800 -160 0 0 0.4 0.4 {}
C {eldref_pnp_array.sym} 920 80 0 0 {name=XPNP
}
C {devices/lab_pin.sym} 840 50 0 0 {name=l16 lab=VA}
C {devices/lab_pin.sym} 840 80 0 0 {name=l17 lab=E8}
C {devices/lab_pin.sym} 840 110 0 0 {name=l18 lab=EREF}
C {devices/lab_pin.sym} 920 150 0 1 {name=l19 lab=VSS}
C {eldref_res_array.sym} 1240 80 0 0 {name=XRES
}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l20 lab=VA}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l21 lab=VB}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l22 lab=E8}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l24 lab=VSS}
T {capacitors} 0 400 0 0 0.4 0.4 {}
C {eldref_cap_cc.sym} 120 560 0 0 {name=XCC
}
C {devices/lab_pin.sym} 120 510 0 1 {name=l25 lab=MG}
C {devices/lab_pin.sym} 120 610 0 1 {name=l26 lab=VDD}
C {eldref_cap_co.sym} 320 560 0 0 {name=XCO
}
C {devices/lab_pin.sym} 320 510 0 1 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 320 610 0 1 {name=l28 lab=VSS}
T {start-up and power-down} 600 400 0 0 0.4 0.4 {}
C {eldref_startup.sym} 720 600 0 0 {name=XSU
}
C {devices/lab_pin.sym} 720 500 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 720 700 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 640 570 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} 640 600 0 0 {name=l32 lab=VA}
C {devices/lab_pin.sym} 640 630 0 0 {name=l33 lab=EREF}
C {devices/lab_pin.sym} 800 540 0 1 {name=l34 lab=MG}
C {devices/lab_pin.sym} 800 570 0 1 {name=l35 lab=CG}
C {devices/lab_pin.sym} 800 600 0 1 {name=l36 lab=NB}
C {devices/lab_pin.sym} 800 630 0 1 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 800 660 0 1 {name=l38 lab=KICK}
