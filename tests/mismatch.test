package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/mismatch
file delete -force $work
file mkdir $work

# two values a apart have a sample deviation of a / sqrt(2)
proc pair {spread} {
    set a [expr {$spread / 3.0 * sqrt(2.0)}]
    list 0.6 [expr {0.6 + $a}]
}

test mismatch-1.1 {spread of two samples by hand} -body {
    format %.6f [eldref::mismatch::spread {0.600 0.602}]
} -result [format %.6f [expr {3 * 0.002 / sqrt(2)}]]

test mismatch-1.2 {spread of four samples by hand} -body {
    format %.6f [eldref::mismatch::spread {0.598 0.600 0.602 0.600}]
} -result [format %.6f [expr {3 * sqrt((4e-6 + 0 + 4e-6 + 0) / 3)}]]

test mismatch-2.1 {a spread just inside 25 mV passes} -body {
    lindex [eldref::mismatch::judge {1 2} [pair 0.0249]] 0
} -result 1

test mismatch-2.2 {a spread just past 25 mV fails} -body {
    lindex [eldref::mismatch::judge {1 2} [pair 0.0251]] 0
} -result 0

test mismatch-2.3 {a sample below the window, placed first, fails and is named} -body {
    lassign [eldref::mismatch::judge {7 8 9} {0.54 0.6 0.6}] pass lines
    list $pass [lindex $lines 0]
} -result {0 {sample 7: VREF 0.54000 V lies outside 0.55 V to 0.65 V}}

test mismatch-2.4 {a sample above the window, placed last, fails and is named} -body {
    lassign [eldref::mismatch::judge {7 8 9} {0.6 0.6 0.66}] pass lines
    list $pass [lindex $lines 0]
} -result {0 {sample 9: VREF 0.66000 V lies outside 0.55 V to 0.65 V}}

test mismatch-2.5 {the printed range takes the least and greatest in either order} -body {
    set first [lindex [eldref::mismatch::judge {1 2 3} {0.61 0.6 0.59}] 1 end]
    set second [lindex [eldref::mismatch::judge {1 2 3} {0.59 0.6 0.61}] 1 end]
    list [string match {*0.59000 V to 0.61000 V*} $first] [string match {*0.59000 V to 0.61000 V*} $second]
} -result {1 1}

test mismatch-3.1 {a garbled sample is refused} -body {
    eldref::mismatch::spread {0.6 abc 0.6}
} -returnCodes error -result {sample 'abc' is not a number}

test mismatch-3.2 {one sample is refused} -body {
    eldref::mismatch::spread {0.6}
} -returnCodes error -result {a spread needs two samples or more, got 1}

test mismatch-3.3 {a run on a missing netlist fails, never a zero} -body {
    eldref::mismatch::samples $work $work/absent.spice {1 2} 1.8 27
} -returnCodes error -match glob -result {ngspice failed:*}

cleanupTests
