source [file join [file dirname [info script]] typeset.tcl]

# ports

ports eldref_mirror 0 -320

# mirror and cascodes

note 0 -160 0.4 "mirror and cascodes"
devices devices {
    pfet MA 40 0 DA MG VDD
    pfet MB 240 0 DB MG VDD
    pfet M4 440 0 D4 MG VDD
    pfet MCA 40 160 VA CG DA
    pfet MCB 240 160 VB CG DB
    pfet MC4 440 160 VREF CG D4
    pfet ML 640 0 DL MG VDD
    pfet MCL 640 160 NB CG DL
}

# bias

note 900 -160 0.4 "bias"
devices devices {
    nfet MNB 940 160 NB NB VSS
    nfet MNCG 1140 160 CG NB VSS
    pfet MPCG 1140 0 CG CG VDD
}

write_schematic eldref_mirror
