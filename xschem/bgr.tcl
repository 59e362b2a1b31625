source [file join [file dirname [info script]] typeset.tcl]

# stack devices are numbered from the VDD end; the inner nets take the lower-case stack name.
proc stack {name x y end} {
    set count [stack_height $name]
    set net [string tolower $name]
    for {set index 0} {$index < $count} {incr index} {
        set source [expr {$index == 0 ? "VDD" : "$net$index"}]
        set drain [expr {$index == $count - 1 ? $end : "$net[expr {$index + 1}]"}]
        fet pfet $name$index $x [expr {$y + 100 * $index}] $drain PD $source [size devices $name]
    }
}

# ports

ports eldref_bgr 0 -320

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

# opamp

note 1400 -160 0.4 "opamp"
subcircuit eldref_opamp XOP 1520 80 {VDD VDD VSS VSS INP VB INN VA OUT MG NB NB KICK KICK}

# arrays

note 1800 -160 0.4 "arrays"
subcircuit eldref_pnp_array XPNP 1920 80 {E1 VA E8 E8 EREF EREF VSS VSS}
subcircuit eldref_res_array XRES 2240 80 {VA VA VB VB E8 E8 VREF VREF VSS VSS}

# capacitors

note 0 400 0.4 "capacitors"
mim CC 40 560 MG VDD [size devices CC]
mim CO 240 560 VREF VSS [size devices CO]

# power-down

note 500 400 0.4 "power-down"
devices devices {
    pfet MPDI 540 560 PDB PD VDD
    nfet MNDI 540 720 PDB PD VSS
    pfet MPDM 740 560 MG PDB VDD
    pfet MPDC 940 560 CG PDB VDD
    nfet MNDN 740 720 NB PD VSS
    nfet MNDV 940 720 VREF PD VSS
}

# start-up

note 0 960 0.4 "start-up"
stack MRA 40 1120 EREF
stack MTA 240 1120 TB
devices devices {
    nfet MTB 640 1120 TB TB VSS
    nfet MST 840 1120 CS TB VSS
    nfet MS1 1040 1120 S VA CS
    nfet MS2 1240 1120 VDD EREF CS
}
stack MSP 440 1120 S
devices devices {
    pfet MV1P 640 1300 S1 S VDD
    nfet MV1N 640 1460 S1 S VSS
    pfet MN1P 840 1300 KX S1 VDD
    pfet MN2P 840 1460 KICK PD KX
    nfet MN1N 1040 1460 KICK S1 VSS
    nfet MN2N 1240 1460 KICK PD VSS
    nfet MKM 1040 1640 MG KICK VSS
    nfet MKC 1240 1640 CG KICK VSS
    pfet MSPD 1440 1300 S PDB VDD
}

write_schematic eldref_bgr
