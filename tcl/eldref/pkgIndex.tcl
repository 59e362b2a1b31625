package ifneeded eldref 0.1 [list source [file join $dir eldref.tcl]]
