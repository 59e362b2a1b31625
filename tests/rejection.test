package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work [file normalize build/test/rejection]
file delete -force $work
file mkdir $work

set spec [dict create file spec/test.yaml vdd_min 1.4 vdd_max 1.95 temp_min -40 temp_max 125]

# stand-in runs
# The rejection runs are replaced by logs whose figures the test chooses, by run name.
proc fake_logs {figures} {
    set logs {}
    foreach process {tt ss ff sf fs} {
        foreach temperature {-40 27 125} {
            set name ${process}_$temperature
            lassign [expr {[dict exists $figures $name] ? [dict get $figures $name] : {0.6 70}}] vref psrr
            dict set logs $name "vref_op = $vref\npsrr_1k_db = $psrr\n"
        }
    }
    return $logs
}

proc lowest_of {figures} {
    global spec work
    rename ::eldref::ngspice::run_all ::real_run_all
    proc ::eldref::ngspice::run_all {folder runs {count 0}} [list return [fake_logs $figures]]
    rename ::eldref::null::with_resistors ::real_with_resistors
    proc ::eldref::null::with_resistors {args} {return ""}
    try {
        set result [dict create state {unit 1 length 1 kind high} counts {r2a 1 r2b 1 r3 1 r4 1} netlist ""]
        set rejection [eldref::null::rejection [dict merge $spec {device res}] {} $result $work]
        list [format %.1f [dict get $rejection lowest]] [dict get $rejection process] [dict get $rejection temperature]
    } finally {
        rename ::eldref::ngspice::run_all {}
        rename ::real_run_all ::eldref::ngspice::run_all
        rename ::eldref::null::with_resistors {}
        rename ::real_with_resistors ::eldref::null::with_resistors
    }
}

test rejection-1.1 {the lowest rejection is found, in either order of the runs} -body {
    list [lowest_of {ss_-40 {0.6 61.0} fs_125 {0.6 62.0}}] [lowest_of {ss_-40 {0.6 62.0} fs_125 {0.6 61.0}}]
} -result {{61.0 ss -40} {61.0 fs 125}}

test rejection-1.2 {a run that ends outside the running state is an error} -body {
    lowest_of {sf_-40 {0.32 48.9}}
} -returnCodes error -match glob -result {rejection run sf_-40 ended with VREF at 0.32 V*}

test rejection-1.3 {a run without its figure is an error} -body {
    rename ::eldref::ngspice::run_all ::real_run_all
    proc ::eldref::ngspice::run_all {folder runs {count 0}} {
        set logs [fake_logs {}]
        dict set logs tt_27 "vref_op = 0.6\n"
        return $logs
    }
    rename ::eldref::null::with_resistors ::real_with_resistors
    proc ::eldref::null::with_resistors {args} {return ""}
    try {
        set result [dict create state {unit 1 length 1 kind high} counts {r2a 1 r2b 1 r3 1 r4 1} netlist ""]
        eldref::null::rejection [dict merge $spec {device res}] {} $result $work
    } finally {
        rename ::eldref::ngspice::run_all {}
        rename ::real_run_all ::eldref::ngspice::run_all
        rename ::eldref::null::with_resistors {}
        rename ::real_with_resistors ::eldref::null::with_resistors
    }
} -returnCodes error -match glob -result {no figure 'psrr_1k_db'*}

# cascode choice
# The sizing, null and rejection are replaced so that each cascode length gets a chosen figure.
proc choose {figures} {
    global spec work
    foreach name {::eldref::sizing::size ::eldref::null::run ::eldref::null::rejection} {
        rename $name ${name}_saved
    }
    proc ::eldref::sizing::size {spec tables length} {dict create cascode_length $length}
    proc ::eldref::null::run {spec tables result root folder report} {return $result}
    proc ::eldref::null::rejection {spec tables result folder} "
        dict create lowest \[dict get [list $figures] \[dict get \$result cascode_length\]\] process ss temperature -40 vdd 1.95
    "
    try {
        set result [eldref::null::cascodes $spec {} [dict create cascode_length 1] $work $work {apply {args {}}}]
        list [dict get $result cascode_length] [dict get $result rejection tried]
    } finally {
        foreach name {::eldref::sizing::size ::eldref::null::run ::eldref::null::rejection} {
            rename $name {}
            rename ${name}_saved $name
        }
    }
}

test rejection-2.1 {the first length is kept when it reaches 60 dB} -body {
    choose {1 60.0 2 70 4 80}
} -result {1 1}

test rejection-2.2 {a length just short of 60 dB gives way to the next} -body {
    choose {1 59.9 2 60.1 4 80}
} -result {2 {1 2}}

test rejection-2.3 {no length reaches 60 dB and the window is refused with the best figure} -body {
    choose {1 50 2 55 4 59.9}
} -returnCodes error -match glob -result {spec/test.yaml: no cascode length of 1, 2, 4 um gives 60.0 dB* the longest gives 59.9 dB at ss, -40 C}

# committed sizing against the psrr bench
# The sizing's lowest rejection is simulated again with the psrr bench on the schematic netlist.
test rejection-3.1 {the committed sizing's lowest rejection against the psrr bench at that point, within 0.5 dB} -body {
    set sizing [yaml::yaml2dict -file views/eldref_bgr.sizing.yaml]
    lassign [dict get $sizing rejection lowest_at] process temperature vdd
    set channel [open benches/psrr.sp r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [join [list [lindex $lines 0] ".lib [eldref::ngspice::library] $process" ".temp $temperature" \
        ".param vdd=$vdd" ".include [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]" \
        {*}[lrange $lines 1 end]] \n]
    set log [dict get [eldref::ngspice::run_all $work/bench [dict create psrr $deck] 1] psrr]
    set bench [dict get [eldref::ngspice::figures $log psrr_1k_db] psrr_1k_db]
    list [expr {[dict get $sizing rejection lowest_db] >= [dict get $sizing rejection need_db]}] \
        [expr {abs($bench - [dict get $sizing rejection lowest_db]) <= 0.5}]
} -result {1 1}

cleanupTests
