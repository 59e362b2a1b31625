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

ports eldref_startup 0 -320

# the power-down switches stay ahead of the start-up, as bgr.tcl explains

# power-down

note 0 -160 0.4 "power-down"
devices devices {
    pfet MPDI 40 0 PDB PD VDD
    nfet MNDI 40 160 PDB PD VSS
    pfet MPDM 240 0 MG PDB VDD
    pfet MPDC 440 0 CG PDB VDD
    nfet MNDN 240 160 NB PD VSS
    nfet MNDV 440 160 VREF PD VSS
}

# start-up

note 0 400 0.4 "start-up"
stack MRA 40 560 EREF
stack MTA 240 560 TB
devices devices {
    nfet MTB 640 560 TB TB VSS
    nfet MST 840 560 CS TB VSS
    nfet MS1 1040 560 S VA CS
    nfet MS2 1240 560 VDD EREF CS
}
stack MSP 440 560 S
devices devices {
    pfet MV1P 640 740 S1 S VDD
    nfet MV1N 640 900 S1 S VSS
    pfet MN1P 840 740 KX S1 VDD
    pfet MN2P 840 900 KICK PD KX
    nfet MN1N 1040 900 KICK S1 VSS
    nfet MN2N 1240 900 KICK PD VSS
    nfet MKM 1040 1080 MG KICK VSS
    nfet MKC 1240 1080 CG KICK VSS
    pfet MSPD 1440 740 S PDB VDD
}

write_schematic eldref_startup
