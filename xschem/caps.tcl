source [file join [file dirname [info script]] typeset.tcl]

# compensation, top plate on MG

ports eldref_cap_cc 0 -320
mim CC 40 0 MG VDD [size devices CC]
write_schematic eldref_cap_cc

# output, top plate on VREF

ports eldref_cap_co 0 -320
mim CO 40 0 VREF VSS [size devices CO]
write_schematic eldref_cap_co
