package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/core
file delete -force $work
file mkdir $work
set sizing [yaml::yaml2dict -file views/eldref_bgr.sizing.yaml]
set netlist build/eldref_bgr/netlist/eldref_bgr.spice

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The schematic netlist with a voltage source in series with the opamp's INN input, so
# that an offset can be stepped without touching the cell.
proc offset_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regsub -line -nocase {^(XOP\s+\S+\s+\S+\s+\S+\s+)VA(\s+MG\s+NB\s+KICK\s+eldref_opamp)\s*$} $text \
        "\\1VA_OFFSET\\2\nVOFFSET VA_OFFSET VA 0" text]
    if {$count != 1} {
        error "$path: no opamp instance XOP with INN on VA"
    }
    return $text
}

proc core_deck {netlist} {
    set lines [list "* eldref_bgr at tt, 27 C and 1.8 V" ".lib [eldref::ngspice::library] tt" \
        ".temp 27" $netlist \
        "vdd vdd 0 pwl(0 0 10u 1.8)" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control "tran 0.1u 150u uic" \
        {let vref_ramp = v(vref)[length(v(vref)) - 1]} {echo "vref_ramp = $&vref_ramp"} \
        "alter vdd dc = 1.8" op {echo "vref_zero = $&v(vref)"} \
        "alter v.xdut.voffset dc = 1e-3" op {echo "vref_plus = $&v(vref)"} \
        "alter v.xdut.voffset dc = -1e-3" op {echo "vref_minus = $&v(vref)"} \
        .endc .end]
    return [join $lines \n]\n
}

set channel [open $work/offset.spice w]
puts $channel [offset_netlist $netlist]
close $channel
if {[catch {
    set logs [eldref::ngspice::run_all $work [dict create core [core_deck ".include [file normalize $work/offset.spice]"]]]
    set figures [eldref::ngspice::figures [dict get $logs core] {vref_ramp vref_zero vref_plus vref_minus}]
} failure]} {
    set figures {}
}

proc figure {name} {
    global figures failure
    if {![dict exists $figures $name]} {
        error "the core run gave no $name: $failure"
    }
    dict get $figures $name
}

test core-1.1 {VREF after the ramp and at the operating point agree within 0.1 mV} -body {
    expr {abs([figure vref_ramp] - [figure vref_zero]) < 1e-4}
} -result 1

test core-1.2 {VREF at tt and 27 C against the Banba equation with the fitted VF and the sized resistors, within 2%} -body {
    set unit [dict get $sizing resistor unit_ohm]
    set counts [dict get $sizing counts]
    set hand [expr {[dict get $counts r4] * $unit * ([dict get $sizing vbe_fit veb0_v] / ([dict get $counts r2a] * $unit)
        + [dict get $sizing ptat delta_vf_mv] * 1e-3 / ([dict get $counts r3] * $unit))}]
    puts "VREF simulated [format %.5f [figure vref_zero]] V, by the equation [format %.5f $hand] V"
    near [figure vref_zero] $hand 0.02
} -result 1

# A positive offset on INN holds VB above VA, which raises the PTAT current and VREF.
test core-1.3 {offset gain against a simulated step of 1 mV each way at the opamp input, within 10% (R11)} -body {
    set simulated [expr {([figure vref_plus] - [figure vref_minus]) / 2e-3}]
    set written [dict get $sizing loop offset_gain]
    puts "offset gain simulated [format %.3f $simulated], in the sizing $written"
    near $simulated $written 0.10
} -result 1

test core-2.1 {a netlist without the opamp instance is refused} -body {
    set path $work/garbled.spice
    set channel [open $path w]
    puts $channel ".subckt eldref_bgr VDD VSS VREF PD\n.ends"
    close $channel
    offset_netlist $path
} -returnCodes error -match glob -result {*no opamp instance XOP*}

cleanupTests
