source [file join [file dirname [info script]] typeset.tcl]

# ports

ports eldref_opamp 0 -320

# input pair and tail

note 0 -160 0.4 "input pair and tail"
devices opamp {
    nfet MIN1 40 0 F1 INP TAIL
    nfet MIN2 240 0 F2 INN TAIL
    nfet MT 140 180 TAIL NB VSS
}

# folded cascode

note 500 -160 0.4 "folded cascode"
devices opamp {
    pfet MF1 540 0 F1 OUT VDD
    pfet MF2 740 0 F2 OUT VDD
    pfet MFC1 540 160 O1 PCB F1
    pfet MFC2 740 160 OUT PCB F2
    nfet MNC1 540 320 O1 NCB M1
    nfet MNC2 740 320 OUT NCB M2
    nfet MNM1 540 480 M1 O1 VSS
    nfet MNM2 740 480 M2 O1 VSS
}

# cascode bias

note 1000 -160 0.4 "cascode bias"
devices opamp {
    pfet MPPC 1040 0 PCB PCB VDD
    nfet MNPC 1040 180 PCB NB VSS
    pfet MPNC 1240 0 NCB OUT VDD
    nfet MNNC 1240 180 NCB NCB VSS
}

# start-up

note 1500 -160 0.4 "start-up"
devices opamp {
    nfet MKO 1540 0 VDD KICK O1
}

write_schematic eldref_opamp
