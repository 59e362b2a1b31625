v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/caps.tcl from eldref_bgr.sizing.yaml. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=MG}
C {devices/iopin.sym} 120 -320 0 0 {name=p2 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 0 0 {name=CC
W=38
L=38
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l1 lab=MG}
C {devices/lab_pin.sym} 40 30 0 1 {name=l2 lab=VDD}
