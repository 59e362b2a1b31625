package require yaml

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file tail $argv0]
set lines {}
set label_count 0

proc stop {message} {
    global script
    puts stderr "$script: $message"
    exit 1
}

# sizing

if {[info exists env(ELDREF_SIZING)] && $env(ELDREF_SIZING) ne ""} {
    set sizing_file $env(ELDREF_SIZING)
} else {
    set sizing_file [file join $root views eldref_bgr.sizing.yaml]
}
if {[catch {yaml::yaml2dict -file $sizing_file} sizing]} {
    stop "$sizing_file is not readable as YAML"
}

proc size {section name} {
    global sizing sizing_file
    if {[catch {dict get $sizing $section $name} pair] || [llength $pair] != 2} {
        stop "$sizing_file: $section.$name is missing or not a \[W, L\] pair"
    }
    foreach value $pair {
        if {![string is double -strict $value] || $value <= 0} {
            stop "$sizing_file: $section.$name holds $value, not a size in um"
        }
    }
    return $pair
}

proc stack_height {name} {
    global sizing sizing_file
    if {[catch {dict get $sizing stacks $name} count] || ![string is integer -strict $count] || $count < 1} {
        stop "$sizing_file: stacks.$name is missing or not a positive integer"
    }
    return $count
}

# symbol pins

proc symbol_file {symbol} {
    global env here
    if {![string match sky130_fd_pr/* $symbol]} {
        return [file join $here $symbol]
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        stop "PDK_ROOT is not set, so $symbol cannot be read"
    }
    set pdk [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    return [file join $env(PDK_ROOT) $pdk libs.tech xschem $symbol]
}

proc coordinate {value} {
    format %g $value
}

# a pin sits at the centre of its B 5 box, relative to the symbol origin
proc pins {symbol} {
    global pin_table
    if {[info exists pin_table($symbol)]} {
        return $pin_table($symbol)
    }
    set path [symbol_file $symbol]
    if {[catch {open $path} channel]} {
        stop "cannot read $path"
    }
    set pins {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
            set direction inout
            regexp {(?:^|\s)dir=(\S+)} $attributes -> direction
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $direction]
        }
    }
    close $channel
    if {![dict size $pins]} {
        stop "$path has no pin boxes"
    }
    set pin_table($symbol) $pins
    return $pins
}

# instances and labels

proc place {symbol x y properties connections} {
    global lines label_count
    set name [dict get $properties name]
    set pins [pins $symbol]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $connections]]} {
        stop "$name: $symbol has pins [dict keys $pins], the script connects [dict keys $connections]"
    }
    set body ""
    dict for {key value} $properties {
        append body "$key=$value\n"
    }
    lappend lines "C {$symbol} $x $y 0 0 {$body}"
    dict for {pin point} $pins {
        lassign $point pin_x pin_y
        set flip [expr {$pin_x >= 0}]
        set label_x [coordinate [expr {$x + $pin_x}]]
        set label_y [coordinate [expr {$y + $pin_y}]]
        lappend lines "C {devices/lab_pin.sym} $label_x $label_y 0 $flip {name=l[incr label_count] lab=[dict get $connections $pin]}"
    }
}

proc fet {kind name x y drain gate source size} {
    lassign $size width length
    set bulk [expr {$kind eq "pfet" ? "VDD" : "VSS"}]
    place sky130_fd_pr/${kind}_01v8.sym $x $y \
        [dict create name $name W $width L $length nf 1 mult 1 model ${kind}_01v8 spiceprefix X] \
        [dict create D $drain G $gate S $source B $bulk]
}

proc mim {name x y top bottom size} {
    lassign $size width length
    place sky130_fd_pr/cap_mim_m3_1.sym $x $y \
        [dict create name $name W $width L $length MF 1 model cap_mim_m3_1 spiceprefix X] \
        [dict create c0 $top c1 $bottom]
}

proc subcircuit {cell name x y connections} {
    place $cell.sym $x $y [dict create name $name] $connections
}

# take the ports from the cell's own symbol, in its order and with its directions, because
# xschem refuses a subcircuit whose schematic pins disagree with the symbol's.
proc ports {cell x y} {
    global lines
    set index 0
    dict for {net point} [pins $cell.sym] {
        set symbol [dict get {in ipin out opin inout iopin} [lindex $point 2]]
        lappend lines "C {devices/$symbol.sym} $x $y 0 0 {name=p[incr index] lab=$net}"
        incr x 120
    }
}

# one fet a row of kind, name, place and nets, sized from a section of the sizing
proc devices {section table} {
    foreach {kind name x y drain gate source} $table {
        fet $kind $name $x $y $drain $gate $source [size $section $name]
    }
}

proc note {x y height text} {
    global lines
    lappend lines "T {$text} $x $y 0 0 $height $height {}"
}

# output

# ELDREF_SCHEMATICS sends the schematic to another folder, where the sizing engine netlists
# a window's core without touching the committed schematics
proc write_schematic {cell} {
    global here lines label_count script sizing_file env
    set header [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend header "T {Written by xschem/$script from [file tail $sizing_file]. Edit the script, not this file.} 0 -440 0 0 0.4 0.4 {}"
    set folder $here
    if {[info exists env(ELDREF_SCHEMATICS)] && $env(ELDREF_SCHEMATICS) ne ""} {
        set folder $env(ELDREF_SCHEMATICS)
    }
    set output [file join $folder $cell.sch]
    set channel [open $output w]
    puts $channel [join [concat $header $lines] \n]
    close $channel
    puts "$script: wrote [expr {$folder eq $here ? "xschem/$cell.sch" : $output}]"

    # a script may type out several cells
    set lines {}
    set label_count 0
}
