package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work [file normalize build/test/bench]
set cases tests/cases/bench
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# stand-in cores
# VREF is level + tempco (T - 27 C) + line (VDD - 1.8 V) + drift creep, so that each figure
# has a hand value. creep rises by 10 uV in the benches' hold of 10 us.
proc standin {name level {tempco 1e-6} {line 1e-3} {drift 0}} {
    global cases work
    set text [string map [list @LEVEL@ $level @TEMPCO@ $tempco @LINE@ $line @DRIFT@ $drift] \
        [read_text $cases/standin.spice]]
    set path $work/$name.spice
    write_text $path $text
    return $path
}

# decks
# A bench becomes a deck as signoff builds one, with the header and the core after the title
# line. Each change is a pair of strings, and the first must occur in the bench exactly once.
proc deck {bench netlist header {changes {}}} {
    set text [read_text benches/$bench.sp]
    foreach {old new} $changes {
        set at [string first $old $text]
        if {$at < 0 || $at != [string last $old $text]} {
            error "benches/$bench.sp does not hold '$old' exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    return [join [list [lindex $lines 0] {*}$header ".include $netlist" {*}[lrange $lines 1 end]] \n]
}

# The supply source drives the block through a behavioural source whose drop is given, so that
# VDD can leave its set value at chosen points while the source keeps it.
proc dropped {drop} {
    list "vdd vdd 0 {vdd}" "vdd supply 0 {vdd}\nbdrop supply vdd v = $drop"
}

set typical {".temp 27" ".param vdd=1.8"}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)\$" $log -> value]} {
        return $value
    }
    return ""
}

proc withheld {log name} {
    expr {[figure $log $name] eq "" && [regexp -line {^no .*figures?: } $log]}
}

# stand-in runs
set runs {}
set normal [standin normal 0.6]
foreach bench {temp line psrr supply noise} {
    dict set runs normal_$bench [deck $bench $normal $typical]
}

foreach {name level} {below 0.4999 low 0.5001 high 0.6999 above 0.7001} {
    set core [standin $name $level 0 1e-6]
    foreach bench {temp line psrr supply noise} {
        dict set runs ${name}_$bench [deck $bench $core $typical]
    }
}

foreach {name level tempco} {
    low_cold 0.50006 1e-6 low_hot 0.50009 -1e-6 high_hot 0.699912 1e-6 high_cold 0.699943 -1e-6
} {
    dict set runs ${name}_temp [deck temp [standin $name $level $tempco 0] $typical]
}
foreach {name level line} {low_bottom 0.50039 1e-3 low_top 0.50014 -1e-3} {
    dict set runs ${name}_line [deck line [standin $name $level 0 $line] $typical]
}

foreach {name drop} {
    dead_middle "(temper > -35.5 && temper < -34.5) ? 1.8 : 0"
    dead_first "temper < -39.5 ? 1.8 : 0"
    dead_last "temper > 124.5 ? 1.8 : 0"
    past_middle "(temper > -35.5 && temper < -34.5) ? 1.1m : 0"
    inside_middle "(temper > -35.5 && temper < -34.5) ? 0.9m : 0"
} {
    dict set runs ${name}_temp [deck temp $normal $typical [dropped $drop]]
}
foreach {name drop} {
    dead_middle "(v(supply) > 1.62 && v(supply) < 1.68) ? v(supply) : 0"
    dead_first "v(supply) < 1.42 ? v(supply) : 0"
    dead_last "v(supply) > 1.93 ? v(supply) : 0"
    inside_all 0.9m
} {
    dict set runs ${name}_line [deck line $normal $typical [dropped $drop]]
}
foreach {name drop} {past 1.1m inside 0.9m} {
    foreach bench {psrr supply noise} {
        dict set runs ${name}_$bench [deck $bench $normal $typical [dropped $drop]]
    }
}
dict set runs past_powered_down_supply [deck supply $normal $typical [dropped "v(pd) > 0.9 ? 1.1m : 0"]]
dict set runs past_running_supply [deck supply $normal $typical [dropped "v(pd) < 0.9 ? 1.1m : 0"]]

# VREF creeping in the hold, 10.1 uV just past the limit of 10 uV and 9.9 uV just inside it
foreach {name drift} {creep_past 1.01 creep_inside 0.99} {
    set core [standin $name 0.6 1e-6 1e-3 $drift]
    foreach bench {psrr supply noise} {
        dict set runs ${name}_$bench [deck $bench $core $typical]
    }
}
foreach {name gate drift} {
    creep_middle "temper > 9.5 && temper < 10.5" 1.01
    creep_first "temper < -39.5" 1.01
    creep_last "temper > 124.5" 1.01
    creep_middle_inside "temper > 9.5 && temper < 10.5" 0.99
} {
    dict set runs ${name}_temp [deck temp [standin ${name}_temp 0.6 1e-6 1e-3 "($gate) ? $drift : 0"] $typical]
}
foreach {name gate drift} {
    creep_middle "v(VDD, VSS) > 1.62 && v(VDD, VSS) < 1.68" 1.01
    creep_first "v(VDD, VSS) < 1.42" 1.01
    creep_last "v(VDD, VSS) > 1.93" 1.01
    creep_middle_inside "v(VDD, VSS) > 1.62 && v(VDD, VSS) < 1.68" 0.99
} {
    dict set runs ${name}_line [deck line [standin ${name}_line 0.6 1e-6 1e-3 "($gate) ? $drift : 0"] $typical]
}

if {[catch {eldref::ngspice::run_all $work/standin $runs} logs]} {
    set failure $logs
    set logs {}
}

proc log {name} {
    global logs failure
    if {![dict exists $logs $name]} {
        error "no stand-in run $name: $failure"
    }
    dict get $logs $name
}

# figures against hand values
# tc: 165 uV over 165 C at 0.6 V. line: 1 mV/V over 0.55 V. psrr: 1 mV/V. supply: 1.8 V
# over 180 kohm. noise: sqrt(4 k T R) of 1 kohm at 27 C is 4.07 nV/rtHz.
test bench-1.1 {temp prints the hand value of the stand-in} -body {
    near [figure [log normal_temp] tc_ppm] 1.66667 0.001
} -result 1

test bench-1.2 {line prints the hand value} -body {
    near [figure [log normal_line] dvref_mv] 0.55 0.001
} -result 1

test bench-1.3 {psrr prints the hand value} -body {
    near [figure [log normal_psrr] psrr_1k_db] 60.0 0.01
} -result 1

test bench-1.4 {supply prints both currents and the powered-down VREF} -body {
    set log [log normal_supply]
    list [near [figure $log idd_pd_ua] 10.0 0.001] [near [figure $log idd_ua] 10.0 0.001] \
        [near [figure $log vref_pd_mv] 600.0 0.01]
} -result {1 1 1}

test bench-1.5 {noise prints the hand value of a 1 kohm resistor} -body {
    near [figure [log normal_noise] vn_1k_uv] 0.0040716 0.00001
} -result 1

# VREF window
foreach {number bench figure} {1 temp tc_ppm 2 line dvref_mv 3 psrr psrr_1k_db 4 supply idd_ua 5 noise vn_1k_uv} {
    test bench-2.$number.1 "$bench withholds its figure with VREF just below 0.5 V" -body {
        withheld [log below_$bench] $figure
    } -result 1
    test bench-2.$number.2 "$bench prints its figure with VREF just above 0.5 V" -body {
        string is double -strict [figure [log low_$bench] $figure]
    } -result 1
    test bench-2.$number.3 "$bench prints its figure with VREF just below 0.7 V" -body {
        string is double -strict [figure [log high_$bench] $figure]
    } -result 1
    test bench-2.$number.4 "$bench withholds its figure with VREF just above 0.7 V" -body {
        withheld [log above_$bench] $figure
    } -result 1
}

test bench-2.6 {the powered-down figures need no running VREF} -body {
    set log [log below_supply]
    list [near [figure $log idd_pd_ua] 10.0 0.001] [near [figure $log vref_pd_mv] 499.9 0.01]
} -result {1 1}

# ends of a sweep, in both orders
foreach {number run} {1 low_cold 2 low_hot 3 high_hot 4 high_cold} {
    test bench-3.$number "temp withholds its figure with one end of VREF 10 uV outside ($run)" -body {
        withheld [log ${run}_temp] tc_ppm
    } -result 1
}
foreach {number run} {5 low_bottom 6 low_top} {
    test bench-3.$number "line withholds its figure with one end of VREF 10 uV below 0.5 V ($run)" -body {
        withheld [log ${run}_line] dvref_mv
    } -result 1
}

# VDD off its set value
foreach {number run} {1 dead_middle 2 dead_first 3 dead_last 4 past_middle} {
    test bench-4.1.$number "temp withholds its figure with VDD off at one point ($run)" -body {
        withheld [log ${run}_temp] tc_ppm
    } -result 1
}
test bench-4.1.5 {temp prints its figure with VDD 0.9 mV low at one point} -body {
    string is double -strict [figure [log inside_middle_temp] tc_ppm]
} -result 1

foreach {number run} {1 dead_middle 2 dead_first 3 dead_last} {
    test bench-4.2.$number "line withholds its figure with VDD at 0 V at one point ($run)" -body {
        withheld [log ${run}_line] dvref_mv
    } -result 1
}
test bench-4.2.4 {line prints its figure with VDD 0.9 mV low at every point} -body {
    string is double -strict [figure [log inside_all_line] dvref_mv]
} -result 1

foreach {number bench figure} {3 psrr psrr_1k_db 4 supply idd_ua 5 noise vn_1k_uv} {
    test bench-4.$number.1 "$bench withholds its figure with VDD 1.1 mV low" -body {
        withheld [log past_$bench] $figure
    } -result 1
    test bench-4.$number.2 "$bench prints its figure with VDD 0.9 mV low" -body {
        string is double -strict [figure [log inside_$bench] $figure]
    } -result 1
}

test bench-4.6 {supply withholds only the powered-down figures when VDD is off in power-down} -body {
    set log [log past_powered_down_supply]
    list [figure $log idd_pd_ua] [figure $log vref_pd_mv] [near [figure $log idd_ua] 10.0 0.001]
} -result {{} {} 1}

test bench-4.7 {supply withholds only the running figure when VDD is off while running} -body {
    set log [log past_running_supply]
    list [near [figure $log idd_pd_ua] 10.0 0.001] [figure $log idd_ua]
} -result {1 {}}

# settled operating point
foreach {number bench figure} {1 psrr psrr_1k_db 2 supply idd_ua 3 noise vn_1k_uv} {
    test bench-7.$number.1 "$bench withholds its figure with VREF creeping 10.1 uV in the hold" -body {
        withheld [log creep_past_$bench] $figure
    } -result 1
    test bench-7.$number.2 "$bench prints its figure with VREF creeping 9.9 uV in the hold" -body {
        string is double -strict [figure [log creep_inside_$bench] $figure]
    } -result 1
}
foreach {number bench figure} {4 temp tc_ppm 5 line dvref_mv} {
    foreach {case run} {1 creep_middle 2 creep_first 3 creep_last} {
        test bench-7.$number.$case "$bench withholds its figure with VREF creeping 10.1 uV in one hold ($run)" -body {
            withheld [log ${run}_$bench] $figure
        } -result 1
    }
    test bench-7.$number.4 "$bench prints its figure with VREF creeping 9.9 uV in one hold" -body {
        string is double -strict [figure [log creep_middle_inside_$bench] $figure]
    } -result 1
}

test bench-7.6 {the powered-down figures take no hold, so a creeping VREF withholds only the running figure} -body {
    set log [log creep_past_supply]
    list [near [figure $log idd_pd_ua] 10.0 0.001] [figure $log idd_ua]
} -result {1 {}}

# missing or garbled core
test bench-5.1 {a deck whose core is missing fails} -body {
    catch {eldref::ngspice::run_all $work/missing [dict create missing [deck psrr $work/none.spice $typical]] 1}
} -result 1

test bench-5.2 {a deck with a garbled core fails} -body {
    set garbled $work/garbled.spice
    write_text $garbled [read_text $cases/standin.spice]
    catch {eldref::ngspice::run_all $work/garbled [dict create garbled [deck psrr $garbled $typical]] 1}
} -result 1

# the real core
# With a ramp of 5 us cut off 1 us later, the pseudo-transient ends while VREF is still near 1 V in
# the start-up's overshoot, where psrr and supply would print passing figures, and no bench may print.
set netlist [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]
set real [list ".lib [eldref::ngspice::library] tt" {*}$typical]
set runs {}
foreach bench {psrr supply noise} {
    dict set runs running_$bench [deck $bench $netlist $real]
    dict set runs early_$bench [deck $bench $netlist $real {"0.5u 100u 10u" "0.5u 6u 5u"}]
}
foreach bench {temp line} {
    dict set runs early_$bench [deck $bench $netlist $real {"0.5u 60u 10u" "0.5u 6u 5u"}]
}

# Design review finding K4, at tt, 27 C and 1.95 V. Cut at 8 us, the pseudo-transient ends with
# VREF inside 0.5 V to 0.7 V but still rising, where psrr would read 60.93 dB and supply
# 15.48 uA against 65.9 dB and 16.44 uA settled. ngspice refuses a ramp longer than the stop
# with an error line and ends the ramp at the stop, so the cut gives the ramp as 8 us itself.
set top [list ".lib [eldref::ngspice::library] tt" ".temp 27" ".param vdd=1.95"]
foreach bench {psrr supply noise} {
    dict set runs settled_$bench [deck $bench $netlist $top]
    dict set runs longer_$bench [deck $bench $netlist $top {"0.5u 100u 10u" "0.5u 200u 10u"}]
    dict set runs cut_$bench [deck $bench $netlist $top {"0.5u 100u 10u" "0.5u 8u 8u"}]
}
foreach bench {temp line} {
    dict set runs cut_$bench [deck $bench $netlist $top {"0.5u 60u 10u" "0.5u 8u 8u"}]
}
if {[catch {eldref::ngspice::run_all $work/real $runs} real_logs]} {
    set real_failure $real_logs
    set real_logs {}
}

proc real_log {name} {
    global real_logs real_failure
    if {![dict exists $real_logs $name]} {
        error "no run $name of the core: $real_failure"
    }
    dict get $real_logs $name
}

foreach {number bench figure} {1 psrr psrr_1k_db 2 supply idd_ua 3 noise vn_1k_uv} {
    test bench-6.$number.1 "$bench prints its figure on the core at tt" -body {
        string is double -strict [figure [real_log running_$bench] $figure]
    } -result 1
    test bench-6.$number.2 "$bench withholds its figure when the pseudo-transient ends at 6 us" -body {
        withheld [real_log early_$bench] $figure
    } -result 1
}
foreach {number bench figure} {4 temp tc_ppm 5 line dvref_mv} {
    test bench-6.$number "$bench withholds its figure when each pseudo-transient ends at 6 us" -body {
        withheld [real_log early_$bench] $figure
    } -result 1
}

foreach {number bench figure tolerance} {1 psrr psrr_1k_db 0.01 2 supply idd_ua 0.001 3 noise vn_1k_uv 0.0001} {
    test bench-8.$number.1 "$bench withholds its figure when the pseudo-transient ends at 8 us, still moving" -body {
        withheld [real_log cut_$bench] $figure
    } -result 1
    test bench-8.$number.2 "$bench prints after the full stop the figure of a stop twice as late" -body {
        set settled [figure [real_log settled_$bench] $figure]
        set longer [figure [real_log longer_$bench] $figure]
        expr {[string is double -strict $settled] && abs($settled - $longer) <= $tolerance}
    } -result 1
}
foreach {number bench figure} {4 temp tc_ppm 5 line dvref_mv} {
    test bench-8.$number "$bench withholds its figure when each pseudo-transient ends at 8 us" -body {
        withheld [real_log cut_$bench] $figure
    } -result 1
}

test bench-8.6 {the 8 us cut is the review's case, with VREF inside 0.5 V to 0.7 V at the operating point} -body {
    regexp -line {^no psrr figure: VDD at 1.95 V and VREF at (\S+) V} [real_log cut_psrr] -> vref
    expr {$vref > 0.5 && $vref < 0.7}
} -result 1

cleanupTests
