package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/null
file delete -force $work
file mkdir $work

proc quiet {line} {}

# synthetic slope functions of R2/R3, counting their calls
set calls 0
proc line_slope {ratio} {
    incr ::calls
    dict create slope [expr {3e-6 * ($ratio - 9.99)}]
}

proc curved_slope {ratio} {
    incr ::calls
    dict create slope [expr {3e-6 * ($ratio - 9.99) + 4e-6 * ($ratio - 9.99) ** 2}]
}

proc rootless_slope {ratio} {
    incr ::calls
    dict create slope [expr {2e-6 + 1e-6 * ($ratio - 10.0) ** 2}]
}

proc no_slope {ratio} {
    dict create box 20.0
}

proc boxes {low_box high_box units} {
    dict create box [expr {$units == 79 ? $low_box : $high_box}] slope 0.0
}

test null-1.1 {a straight slope converges in two passes} -body {
    set calls 0
    set solved [eldref::null::solve line_slope 10.6 3e-6 quiet]
    list [dict get $solved passes] $calls [expr {abs([dict get $solved ratio] - 9.99) < 1e-6}]
} -result {2 2 1}

test null-1.2 {a curved slope with a rough first derivative converges within the pass limit} -body {
    set calls 0
    set solved [eldref::null::solve curved_slope 10.6 1e-6 quiet]
    list [expr {[dict get $solved passes] <= 8}] [expr {abs([dict get $solved slope]) < 1e-6}]
} -result {1 1}

test null-1.3 {a slope that never falls below 1 uV/C ends in the error after exactly 8 passes} -body {
    set calls 0
    set code [catch {eldref::null::solve rootless_slope 10.5 2e-6 quiet} message]
    list $code $calls [string match {*did not reach 1 uV/C in 8 passes, the last slope is*} $message]
} -result {1 8 1}

test null-1.4 {a slope just below 1 uV/C stops the loop at once} -body {
    set calls 0
    proc just_below {ratio} {
        incr ::calls
        dict create slope 0.99e-6
    }
    dict get [eldref::null::solve just_below 10.0 1e-6 quiet] passes
} -result 1

test null-1.5 {a slope just above 1 uV/C takes another pass} -body {
    set calls 0
    proc just_above {ratio} {
        incr ::calls
        dict create slope [expr {$ratio == 10.0 ? 1.01e-6 : 0.0}]
    }
    dict get [eldref::null::solve just_above 10.0 1e-6 quiet] passes
} -result 2

test null-1.6 {a simulation that gives no slope stops the loop} -body {
    eldref::null::solve no_slope 10.0 1e-6 quiet
} -returnCodes error -match glob -result {*gave no slope*}

test null-1.7 {a failed simulation stops the loop with its own error} -body {
    proc failing {ratio} {
        eldref::ngspice::figures "Error: singular matrix" {vref}
    }
    eldref::null::solve failing 10.0 1e-6 quiet
} -returnCodes error -result {no figure 'vref' in the ngspice log}

test null-2.1 {rounded neighbours with the lower one better keep the lower} -body {
    lindex [eldref::null::pick {boxes 21.0 23.0} 79 80] 0
} -result 79

test null-2.2 {rounded neighbours with the upper one better keep the upper} -body {
    lindex [eldref::null::pick {boxes 23.0 21.0} 79 80] 0
} -result 80

test null-2.3 {a rounded neighbour with no box value is refused} -body {
    eldref::null::pick {apply {{units} {dict create slope 0.0}}} 79 80
} -returnCodes error -match glob -result {*gave no box value*}

test null-3.1 {the fitted slope and box value of a known line} -body {
    set result [eldref::null::measure {-40 0 40 125} {0.5996 0.6 0.6004 0.60125}]
    list [format %.3e [dict get $result slope]] [format %.4f [dict get $result box]]
} -result [list 1.000e-05 [format %.4f [expr {0.00165 / 0.6 / 165 * 1e6}]]]

test null-3.2 {two temperatures are too few} -body {
    eldref::null::measure {-40 125} {0.6 0.6}
} -returnCodes error -match glob -result {*three or more temperatures*}

set tables [eldref::tables::load build/eldref/tables]
set unit [eldref::tables::strip $tables high 8.51 27]
set netlist ".subckt eldref_bgr VDD VSS VREF PD\nXRES VA VB E8 VREF VSS eldref_res_array\n.ends\n.subckt eldref_res_array VA VB E8 VREF VSS\nXR1 VA VSS VSS sky130_fd_pr__res_high_po_0p69 L=8.51\n.ends"

test null-4.1 {whole units give unit strips only} -body {
    eldref::null::strip_lengths [expr {10 * $unit}] 8.51 $unit $tables high
} -result [lrepeat 10 8.51]

test null-4.2 {a half unit more ends in one strip of one and a half units at 27 C} -body {
    set lengths [eldref::null::strip_lengths [expr {10.5 * $unit}] 8.51 $unit $tables high]
    set last [lindex $lengths end]
    list [llength $lengths] [expr {abs([eldref::tables::strip $tables high $last 27] - 1.5 * $unit) < 0.01}]
} -result {10 1}

test null-4.3 {the resistor array alone is replaced, with every chain} -body {
    set replaced [eldref::null::with_resistors $netlist sky130_fd_pr__res_high_po_0p69 8.51 $unit $tables high \
        [dict create r2a [expr {2 * $unit}] r2b [expr {2 * $unit}] r3 $unit r4 $unit]]
    list [regexp -all -line {^Xr2a_} $replaced] [regexp -all -line {^Xr4_} $replaced] \
        [regexp -all -line {^XR1 } $replaced] [regexp -all -line {^XRES } $replaced]
} -result {2 1 0 1}

test null-4.4 {a netlist without a resistor array is refused} -body {
    eldref::null::with_resistors ".subckt eldref_bgr VDD VSS VREF PD\n.ends" sky130_fd_pr__res_high_po_0p69 \
        8.51 $unit $tables high [dict create r2a $unit r2b $unit r3 $unit r4 $unit]
} -returnCodes error -match glob -result {*no single eldref_res_array*}

# the engine's box value against the temp bench run on the committed schematic
test null-5.1 {box value of the committed sizing against the temp bench at tt and 1.8 V, within 1 ppm/C} -body {
    set sizing [yaml::yaml2dict -file views/eldref_bgr.sizing.yaml]
    set channel [open benches/temp.sp r]
    set bench [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [join [concat [list "* temp bench at tt" ".lib [eldref::ngspice::library] tt" \
        ".include [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]" ".param vdd=1.8"] $bench] \n]
    set logs [eldref::ngspice::run_all $work [dict create temp $deck]]
    set bench_tc [dict get [eldref::ngspice::figures [dict get $logs temp] tc_ppm] tc_ppm]
    set engine_tc [dict get $sizing null box_ppm_per_c]
    puts "box value: engine $engine_tc ppm/C, temp bench [format %.2f $bench_tc] ppm/C"
    expr {abs($bench_tc - $engine_tc) < 1.0}
} -result 1

cleanupTests
