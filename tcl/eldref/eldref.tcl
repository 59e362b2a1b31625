package require Tcl 8.6
package require yaml

namespace eval eldref {
    variable library [file dirname [file normalize [info script]]]
}

foreach part {spec equations ngspice tables sizing mismatch null window settle loop} {
    source [file join $eldref::library $part.tcl]
}

package provide eldref 0.1
