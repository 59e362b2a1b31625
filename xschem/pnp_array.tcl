package require yaml

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {[info exists env(ELDREF_SIZING)] && $env(ELDREF_SIZING) ne ""} {
    set sizing $env(ELDREF_SIZING)
} else {
    set sizing [file join $root views eldref_bgr.sizing.yaml]
}
set folder $here
if {[info exists env(ELDREF_SCHEMATICS)] && $env(ELDREF_SCHEMATICS) ne ""} {
    set folder $env(ELDREF_SCHEMATICS)
}
set output [file join $folder eldref_pnp_array.sch]

proc stop {message} {
    puts stderr "pnp_array: $message"
    exit 1
}

# sizing

if {[catch {yaml::yaml2dict -file $sizing} spec]} {
    stop "$sizing is not readable as YAML"
}
foreach key {n q1_units q8_units reference_units dummy_units} {
    if {[catch {dict get $spec pnp $key} value] || ![string is integer -strict $value]} {
        stop "$sizing: pnp.$key is missing or not an integer"
    }
    set $key $value
}
if {$q1_units != 1 || $reference_units != 1} {
    stop "the array has one Q1 and one QREF, the sizing asks for $q1_units and $reference_units"
}
if {$q1_units + $q8_units + $reference_units + $dummy_units != 25} {
    stop "pnp counts add up to [expr {$q1_units + $q8_units + $reference_units + $dummy_units}], the array holds 25"
}
if {$q8_units < 1 || $q8_units > 8} {
    stop "the sizing asks for $q8_units Q8 units, the ring around Q1 holds one to eight"
}
if {$n != $q8_units} {
    stop "pnp.n is $n and pnp.q8_units is $q8_units, the ratio is set by the Q8 units alone"
}
set model [string map {sky130_fd_pr__ ""} [dict get $spec pnp device]]

# units and their emitter nets

set units [list Q1 E1]
for {set i 0} {$i < $q8_units} {incr i} {
    lappend units Q8_$i E8
}
lappend units QREF EREF
for {set i 0} {$i < $dummy_units} {incr i} {
    lappend units QD_$i VSS
}

# schematic

set lines {}
lappend lines "v {xschem version=3.4.7 file_version=1.2}"
lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {Written by xschem/pnp_array.tcl from views/[file tail $sizing]. Edit the script, not this file.} -40 -160 0 0 0.4 0.4 {}"
lappend lines "T {Q1 and the Q8 units form the 1 : $q8_units pair, QREF feeds the start-up, QD_* are shorted dummies.} -40 -120 0 0 0.3 0.3 {}"

set pin_y -40
set index 0
foreach port {E1 E8 EREF VSS} {
    lappend lines "C {devices/iopin.sym} -40 $pin_y 0 0 {name=p[incr index] lab=$port}"
    incr pin_y 30
}

set columns 5
set label 0
set place 0
foreach {name net} $units {
    set x [expr {160 + 200 * ($place % $columns)}]
    set y [expr {0 + 160 * ($place / $columns)}]
    incr place
    lappend lines "C {sky130_fd_pr/pnp_05v5.sym} $x $y 0 0 {name=$name\nmodel=$model\nm=1\nspiceprefix=X\n}"
    lappend lines "C {devices/lab_pin.sym} [expr {$x + 20}] [expr {$y - 30}] 0 1 {name=l[incr label] lab=$net}"
    lappend lines "C {devices/lab_pin.sym} [expr {$x - 20}] $y 0 0 {name=l[incr label] lab=VSS}"
    lappend lines "C {devices/lab_pin.sym} [expr {$x + 20}] [expr {$y + 30}] 0 1 {name=l[incr label] lab=VSS}"
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "pnp_array: wrote $output with [expr {[llength $units] / 2}] units"
