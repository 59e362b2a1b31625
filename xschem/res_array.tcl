package require yaml

set cell eldref_res_array
set sizing_file views/eldref_bgr.sizing.yaml
if {[info exists env(ELDREF_SIZING)] && $env(ELDREF_SIZING) ne ""} {
    set sizing_file $env(ELDREF_SIZING)
}
set folder xschem
if {[info exists env(ELDREF_SCHEMATICS)] && $env(ELDREF_SCHEMATICS) ne ""} {
    set folder $env(ELDREF_SCHEMATICS)
}
set sizing [yaml::yaml2dict -file $sizing_file]
set device [dict get $sizing resistor device]
set length [dict get $sizing resistor length_um]
set counts [dict get $sizing counts]
set model [string map {sky130_fd_pr__ ""} $device]
set symbol sky130_fd_pr/$model.sym

set resistors {r2a r2b r3 r4}
set chain_ends {r2a {VA VSS} r2b {VB VSS} r3 {VB E8} r4 {VREF VSS}}
set ports {VA VB E8 VREF VSS}

set units 0
foreach resistor $resistors {
    incr units [dict get $counts $resistor]
}
set rows [dict get $sizing resistor rows]
set row_dummies [dict get $counts dummies_per_row]
if {$row_dummies % 2} {
    error "counts.dummies_per_row is $row_dummies: each row needs the same number of dummies at both ends"
}
set dummies [expr {$rows * $row_dummies}]

set lines {}
lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {xschem/res_array.tcl wrote this schematic from views/[file tail $sizing_file]} 0 -200 0 0 0.4 0.4 {}"
lappend lines "T {$units units and $dummies shorted dummies of $device, L = $length um} 0 -160 0 0 0.4 0.4 {}"

proc label {x y net} {
    global lines label_count
    incr label_count
    lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l$label_count sig_type=std_logic lab=$net}"
}

proc unit {name x y plus minus} {
    global lines symbol model length
    lappend lines "C {$symbol} $x $y 0 0 {name=$name\nL=$length\nmodel=$model\nspiceprefix=X\nmult=1}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
    label [expr {$x - 20}] $y VSS
}

# ports

set x 0
foreach net $ports {
    incr port_count
    lappend lines "C {iopin.sym} $x -80 0 0 {name=p$port_count lab=$net}"
    incr x 120
}

# series chains, twenty units to a line

set per_line 20
set y 0
foreach resistor [concat $resistors dummy] {
    if {$resistor eq "dummy"} {
        set count $dummies
        set prefix RD
    } else {
        set count [dict get $counts $resistor]
        set prefix R[string range $resistor 1 end]
        lassign [dict get $chain_ends $resistor] first last
    }
    lappend lines "T {$prefix} -160 [expr {$y - 10}] 0 0 0.4 0.4 {}"
    for {set index 1} {$index <= $count} {incr index} {
        set column [expr {($index - 1) % $per_line}]
        if {$index > 1 && $column == 0} {
            incr y 120
        }
        set x [expr {$column * 100}]
        if {$resistor eq "dummy"} {
            unit ${prefix}_$index $x $y VSS VSS
            continue
        }
        set plus [expr {$index == 1 ? $first : "${resistor}_[expr {$index - 1}]"}]
        set minus [expr {$index == $count ? $last : "${resistor}_$index"}]
        unit ${prefix}_$index $x $y $plus $minus
    }
    incr y 200
}

set channel [open [file join $folder $cell.sch] w]
puts $channel [join $lines \n]
close $channel
puts "$cell: wrote [file join $folder $cell.sch], $units units in series chains and $dummies dummies"
