package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/settle
set cases tests/cases/settle
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc measure_file {path {low 0.57} {high 0.63}} {
    set data [eldref::ngspice::columns $path {time v(vref)}]
    eldref::settle::measure [dict get $data time] [dict get $data v(vref)] $low $high
}

proc microseconds {values} {
    lmap value $values {expr {$value * 1e-6}}
}

# pwl waveforms
set shapes {inside_50us past_50us false_state reentry from_above from_below}
set decks {}
foreach shape $shapes {
    dict set decks $shape [read_text $cases/$shape.sp]
}
if {[catch {eldref::ngspice::run_all $work/pwl $decks 2} failure]} {
    set pwl_failure $failure
}

proc shape {name} {
    global work pwl_failure
    if {[info exists pwl_failure]} {
        error "the waveform runs failed: $pwl_failure"
    }
    measure_file [file join $work pwl $name vref.data]
}

test settle-1.1 {a waveform entering the band at 49.9 us settles inside 50 us} -body {
    set result [shape inside_50us]
    list [expr {[dict get $result settle_us] < 50}] [near [dict get $result settle_us] 49.9 0.005] \
        [dict get $result inside]
} -result {1 1 1}

test settle-1.2 {a waveform entering the band at 50.1 us settles past 50 us} -body {
    set result [shape past_50us]
    list [expr {[dict get $result settle_us] > 50}] [near [dict get $result settle_us] 50.1 0.005] \
        [dict get $result inside]
} -result {1 1 1}

test settle-1.3 {the false state at 0.075 V is unsettled however fast it settles} -body {
    set result [shape false_state]
    list [expr {[dict get $result settle_us] >= 1000}] [dict get $result inside] \
        [expr {[dict get $result entry_us] < 1}] [format %.3f [dict get $result final_v]]
} -result {1 0 1 0.075}

test settle-1.4 {a waveform that leaves the band again counts from its last entry} -body {
    set result [shape reentry]
    near [dict get $result settle_us] 33.4 0.005
} -result 1

test settle-1.5 {an overshoot to 1.4 V enters through the upper edge} -body {
    set result [shape from_above]
    list [near [dict get $result settle_us] 29.85 0.005] [format %.3f [dict get $result peak_v]]
} -result {1 1.400}

test settle-1.6 {a slow rise enters through the lower edge} -body {
    set result [shape from_below]
    list [near [dict get $result settle_us] 29.6 0.005] [format %.3f [dict get $result peak_v]]
} -result {1 0.600}

# greatest and last in either order
test settle-2.1 {the peak is the greatest value, early or late} -body {
    set times [microseconds {0 1 2 3 4 5}]
    set early [eldref::settle::measure $times {0 0.8 0.6 0.7 0.6 0.6} 0.57 0.63]
    set late [eldref::settle::measure $times {0 0.7 0.6 0.8 0.6 0.6} 0.57 0.63]
    list [dict get $early peak_v] [dict get $late peak_v]
} -result {0.8 0.8}

test settle-2.2 {the final value is the last sample, either way round} -body {
    set times [microseconds {0 1 2 3}]
    set rising [eldref::settle::measure $times {0 0.6 0.6 0.61} 0.57 0.63]
    set falling [eldref::settle::measure $times {0 0.61 0.61 0.6} 0.57 0.63]
    list [dict get $rising final_v] [dict get $falling final_v]
} -result {0.61 0.6}

test settle-2.3 {a large excursion then a small one counts from the small one} -body {
    set result [eldref::settle::measure [microseconds {0 1 2 3 4 5 6 7}] {0 0.6 0.7 0.6 0.61 0.6 0.6 0.6} 0.57 0.63]
    near [dict get $result settle_us] 4.4 1e-9
} -result 1

test settle-2.4 {a small excursion then a large one counts from the large one} -body {
    set result [eldref::settle::measure [microseconds {0 1 2 3 4 5 6 7}] {0 0.6 0.61 0.6 0.7 0.6 0.6 0.6} 0.57 0.63]
    near [dict get $result settle_us] 4.94 1e-9
} -result 1

test settle-2.5 {excursions on both sides count from the last one, on its own edge} -body {
    set times [microseconds {0 1 2 3 4 5 6}]
    set above [eldref::settle::measure $times {0 0.6 0.5 0.6 0.61 0.6 0.6} 0.57 0.63]
    set below [eldref::settle::measure $times {0 0.6 0.7 0.6 0.59 0.6 0.6} 0.57 0.63]
    list [near [dict get $above settle_us] 4.4 1e-9] [near [dict get $below settle_us] 4.4 1e-9]
} -result {1 1}

# refusals
test settle-3.1 {a data file without v(vref) is refused} -body {
    measure_file $cases/no_vref.data
} -returnCodes error -result {tests/cases/settle/no_vref.data has no column 'v(vref)'}

test settle-3.2 {a garbled number is refused with its line} -body {
    measure_file $cases/garbled.data
} -returnCodes error -result {tests/cases/settle/garbled.data:3: '5.9000000Oe-01' is not a number}

test settle-3.3 {a missing data file is refused} -body {
    measure_file $cases/absent.data
} -returnCodes error -result {no data file tests/cases/settle/absent.data}

test settle-3.4 {times going back are refused} -body {
    measure_file $cases/backwards.data
} -returnCodes error -result {time goes back from 2.00000000e-05 to 1.00000000e-05}

test settle-3.5 {a waveform of one point is refused} -body {
    measure_file $cases/one_point.data
} -returnCodes error -result {a waveform of 1 points has no settling time}

test settle-3.6 {a data file without rows is refused} -body {
    measure_file $cases/header_only.data
} -returnCodes error -result {tests/cases/settle/header_only.data holds no data rows}

test settle-3.7 {an infinite value is refused} -body {
    measure_file $cases/infinite.data
} -returnCodes error -result {'inf' is not a number}

test settle-3.8 {a window with low above high is refused} -body {
    eldref::settle::measure [microseconds {0 1 2}] {0 0.6 0.6} 0.63 0.57
} -returnCodes error -result {window 0.63 to 0.57 is empty}

test settle-3.9 {a window of one voltage is refused} -body {
    eldref::settle::measure [microseconds {0 1 2}] {0 0.6 0.6} 0.6 0.6
} -returnCodes error -result {window 0.6 to 0.6 is empty}

test settle-3.10 {times and values of different lengths are refused} -body {
    eldref::settle::measure [microseconds {0 1 2}] {0 0.6} 0.57 0.63
} -returnCodes error -result {3 times against 2 values}

# Tcl compares a word that is not a number as a string, so 0.6 lies below "0.63V".
test settle-3.11 {a window edge that is not a number is refused} -body {
    eldref::settle::measure [microseconds {0 1 2}] {0 0.6 0.6} 0.57 0.63V
} -returnCodes error -match glob -result {*0.63V*}

# start-up bench arguments
set bench_folder [file normalize $work/bench]
file mkdir $bench_folder
set signoff [list SIGNOFF_DIR $bench_folder SIGNOFF_NETLIST [file normalize build/eldref_bgr/netlist/eldref_bgr.spice] \
    SIGNOFF_HEADER [file join $bench_folder absent_header.spice]]

proc bench {settings args} {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $settings
    set channel [open [list |[info nameofexecutable] benches/startup.tcl {*}$args 2>@1] r]
    array unset env SIGNOFF_*
    array set env $saved
    set output [string trim [read $channel]]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    list [expr {$status ne "0"}] $output
}

test settle-4.1 {the bench refuses a window edge that is not a number} -body {
    bench $signoff -window abc 0.63
} -result {1 {startup: -window takes two voltages, low then high}}

test settle-4.2 {the bench refuses a window with low above high} -body {
    bench $signoff -window 0.63 0.57
} -result {1 {startup: -window takes two voltages, low then high}}

test settle-4.3 {the bench refuses a window of one voltage} -body {
    bench $signoff -state ramp -window 0.57
} -result {1 {startup: -window takes two voltages, low then high}}

test settle-4.4 {the bench refuses an unknown state} -body {
    bench $signoff -state stuck
} -match glob -result {1 {startup: no state 'stuck'; the states are ramp internal_vdd *}}

test settle-4.5 {the bench refuses an unknown option} -body {
    bench $signoff -corner tt
} -result {1 {startup: unknown option '-corner'; the options are -window LOW HIGH and -state NAME}}

test settle-4.6 {the bench outside signoff stops at the missing SIGNOFF_DIR} -body {
    bench {} -state ramp
} -result {1 {startup: SIGNOFF_DIR is not set; signoff runs this script as a command bench}}

test settle-4.7 {the bench stops at a missing SIGNOFF_HEADER} -body {
    bench [dict remove $signoff SIGNOFF_HEADER] -state ramp
} -result {1 {startup: SIGNOFF_HEADER is not set; signoff runs this script as a command bench}}

# real core
# The ramp state of the start-up bench at tt, 27 C and 1.8 V. The same run writes the
# waveform and times the last crossing of each 1 % edge with meas, and the later of the
# two is the settling time by ngspice.
set netlist build/eldref_bgr/netlist/eldref_bgr.spice
set core_deck [join [list "* eldref_bgr start-up from all nodes at VSS, tt, 27 C, 1.8 V" \
    ".lib [eldref::ngspice::library] tt" ".temp 27" ".include [file normalize $netlist]" \
    "vdd vdd 0 pwl(0 0 10u 1.8)" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
    .control "set wr_singlescale" "set wr_vecnames" "tran 0.1u 200u uic" "wrdata vref.data v(vref)" \
    {let final = v(vref)[length(v(vref)) - 1]} "let width = 0.01 * abs(final)" \
    "let upper = final + width" "let lower = final - width" \
    {meas tran upper_s when v(vref)=$&upper cross=last} {meas tran lower_s when v(vref)=$&lower cross=last} \
    .endc .end] \n]\n
if {![file readable $netlist]} {
    set core_failure "no netlist $netlist"
} elseif {[catch {
    set logs [eldref::ngspice::run_all $work [dict create core $core_deck] 1]
    set core_figures [eldref::ngspice::figures [dict get $logs core] {upper_s lower_s}]
} failure]} {
    set core_failure $failure
}

test settle-5.1 {settling of the real core from the data against ngspice meas, within 1 us} -body {
    if {[info exists core_failure]} {
        error "the core run failed: $core_failure"
    }
    set result [measure_file $work/core/vref.data]
    set by_meas [expr {1e6 * max([dict get $core_figures upper_s], [dict get $core_figures lower_s])}]
    puts "ramp at tt, 27 C, 1.8 V: settle_us [format %.3f [dict get $result settle_us]] from the data,\
        [format %.3f $by_meas] by ngspice meas, VREF [format %.4f [dict get $result final_v]] V,\
        peak [format %.4f [dict get $result peak_v]] V"
    list [dict get $result inside] [near [dict get $result settle_us] $by_meas 1.0]
} -result {1 1}

cleanupTests
