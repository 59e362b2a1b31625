source [file join [file dirname [info script]] typeset.tcl]

# ports

ports eldref_bgr 0 -320

# The cells stand in the order that the devices had in the flat eldref_bgr, the mirror and
# bias first and the power-down switches ahead of the start-up, because ngspice draws each
# device's mismatch in netlist order and the seeds of the mismatch rows keep their samples.

# mirror and cascodes

note 0 -160 0.4 "mirror and cascodes"
subcircuit eldref_mirror XMIR 120 80 {VDD VDD VSS VSS MG MG CG CG NB NB VA VA VB VB VREF VREF}

# opamp

note 400 -160 0.4 "opamp"
subcircuit eldref_opamp XOP 520 80 {VDD VDD VSS VSS INP VB INN VA OUT MG NB NB KICK KICK}

# arrays

note 800 -160 0.4 "arrays"
subcircuit eldref_pnp_array XPNP 920 80 {E1 VA E8 E8 EREF EREF VSS VSS}
subcircuit eldref_res_array XRES 1240 80 {VA VA VB VB E8 E8 VREF VREF VSS VSS}

# capacitors

note 0 400 0.4 "capacitors"
subcircuit eldref_cap_cc XCC 120 560 {MG MG VDD VDD}
subcircuit eldref_cap_co XCO 320 560 {VREF VREF VSS VSS}

# start-up and power-down

note 600 400 0.4 "start-up and power-down"
subcircuit eldref_startup XSU 720 600 {VDD VDD VSS VSS PD PD VA VA EREF EREF MG MG CG CG NB NB VREF VREF KICK KICK}

write_schematic eldref_bgr
