package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/test/sizing
file delete -force $work
file mkdir $work
set sizing [yaml::yaml2dict -file views/eldref_bgr.sizing.yaml]

proc unit_resistance {} {
    global env work sizing
    set device [dict get $sizing resistor device]
    set length [dict get $sizing resistor length_um]
    set deck [open $work/unit.sp w]
    puts $deck "* one unit strip at tt and 27 C"
    puts $deck ".lib $env(PDK_ROOT)/$env(PDK)/libs.tech/combined/sky130.lib.spice tt"
    puts $deck "x1 top 0 0 $device l=$length"
    puts $deck "v1 top 0 1"
    puts $deck ".control"
    puts $deck "op"
    puts $deck "let r = 1 / (-i(v1))"
    puts $deck "echo \"unit_ohm = \$&r\""
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    set output [exec ngspice -b $work/unit.sp 2>@1]
    if {![regexp -line {^unit_ohm = ([0-9.eE+-]+)$} $output -> value]} {
        error "ngspice printed no unit_ohm:\n$output"
    }
    return $value
}

test sizing-1.1 {unit_ohm of the sizing file against an ngspice operating point, within 1%} -body {
    set simulated [unit_resistance]
    set written [dict get $sizing resistor unit_ohm]
    expr {abs($written - $simulated) / $simulated < 0.01}
} -result 1

test sizing-1.2 {R3 holds at least 8 units} -body {
    expr {[dict get $sizing counts r3] >= 8}
} -result 1

test sizing-1.3 {counts times unit_ohm against the exact resistances of the same file} -body {
    # R2a and R2b take the nearest even count, so they may sit a whole unit off
    set unit [dict get $sizing resistor unit_ohm]
    set result {}
    foreach {name exact allowed} {r2a r2_ohm 1 r2b r2_ohm 1 r3 r3_ohm 0.5 r4 r4_ohm 0.5} {
        set total [expr {[dict get $sizing counts $name] * $unit}]
        lappend result $name [expr {abs($total - [dict get $sizing exact $exact]) <= $allowed * $unit}]
    }
    set result
} -result {r2a 1 r2b 1 r3 1 r4 1}

test sizing-1.4 {resistor totals within 10% of the operating point's 350, 36 and 175 kOhm} -body {
    set unit [dict get $sizing resistor unit_ohm]
    set result {}
    foreach {name target} {r2a 350e3 r2b 350e3 r3 36e3 r4 175e3} {
        set total [expr {[dict get $sizing counts $name] * $unit}]
        lappend result $name [expr {abs($total - $target) <= 0.1 * $target}]
    }
    set result
} -result {r2a 1 r2b 1 r3 1 r4 1}

cleanupTests
