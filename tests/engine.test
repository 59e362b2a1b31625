package require tcltest
package require yaml
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref
set cases tests/cases/spec
set work build/test/engine
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# exit status and standard error of one bin/eldref run
proc eldref {args} {
    set errors $::work/stderr.txt
    set status 0
    if {[catch {exec bin/eldref {*}$args 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    list $status [string trim $text]
}

proc same_file {first second} {
    set texts {}
    foreach path [list $first $second] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
}

# default sizing
set tables [eldref::tables::load build/eldref/tables]
set spec [eldref::spec::read spec/eldref_bgr.yaml]
set refused [catch {eldref::sizing::size $spec $tables} result]
if {!$refused} {
    eldref::sizing::write $result $work/eldref_bgr.sizing.yaml tests/engine.test
    set sizing [yaml::yaml2dict -file $work/eldref_bgr.sizing.yaml]
}

proc veb_at {celsius} {
    lassign [dict get $::result vf_curve] temperatures veb
    set at [lsearch -exact -real $temperatures $celsius]
    if {$at < 0} {
        error "no simulated VEB at $celsius C"
    }
    lindex $veb $at
}

proc branch_at {celsius} {
    lassign [dict get $::result branch] temperatures currents
    set at [lsearch -exact -real $temperatures $celsius]
    if {$at < 0} {
        error "no branch current at $celsius C"
    }
    lindex $currents $at
}

# core loop deck
proc loop_deck {} {
    global result sizing
    set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    set unit [dict get $sizing resistor unit_ohm]
    set counts [dict get $sizing counts]
    set veb0 [dict get $result fit veb0]
    set lines [list "* eldref core loop with an ideal mirror" \
        ".lib [eldref::ngspice::library] tt" ".temp 27" \
        "xq1 0 0 va $pnp"]
    for {set i 1} {$i <= 8} {incr i} {
        lappend lines "xq8_$i 0 0 e8 $pnp"
    }
    lappend lines \
        "r2a va 0 [expr {[dict get $counts r2a] * $unit}]" \
        "r2b vb 0 [expr {[dict get $counts r2b] * $unit}]" \
        "r3 vb e8 [expr {[dict get $counts r3] * $unit}]" \
        "r4 vref 0 [expr {[dict get $counts r4] * $unit}]"

    # At 1 A/V the control leaves a few microvolts between VA and VB, where a
    # control of 1 mA/V would leave about 2 mV, a third of the offset step.
    # A positive vos settles VB above VA, which raises the current and VREF.
    set control {max(0, 1e-6 + 1 * (v(va) - v(vb) + v(offset)))}
    lappend lines "vos offset 0 0" \
        "ba 0 sa i = $control" "vsense sa va 0" \
        "bb 0 vb i = $control" \
        "bc 0 vref i = $control" \
        ".nodeset v(va)=$veb0 v(vb)=$veb0 v(e8)=[expr {$veb0 - 0.054}]\
            v(vref)=[dict get $sizing rounding vref_v]"

    lappend lines .control op \
        {echo "vref_zero = $&v(vref)"} \
        {echo "branch_current = $&i(vsense)"} \
        "alter vos dc = 1e-3" op \
        {echo "vref_plus = $&v(vref)"} \
        "alter vos dc = -1e-3" op \
        {echo "vref_minus = $&v(vref)"} \
        .endc .end
    return [join $lines \n]\n
}

# diode-connected pfet_01v8 carrying the branch current
proc headroom_deck {device} {
    global sizing
    set mirror [dict get $sizing mirror]
    lassign [dict get $sizing headroom ${device}_gate_at] corner celsius vdd
    if {$device eq "mirror"} {
        set width [dict get $mirror w_um]
        set length [dict get $mirror l_um]
        set source $vdd
    } else {
        set width [dict get $mirror cascode_w_um]
        set length [dict get $mirror cascode_l_um]
        set source [expr {$vdd - 0.15}]
    }
    set lines [list "* eldref $device leg at $corner, $celsius C and $vdd V" \
        ".lib [eldref::ngspice::library] $corner" ".temp $celsius" \
        "vsource source 0 $source" "vbulk bulk 0 $vdd" \
        "xm gate gate source bulk sky130_fd_pr__pfet_01v8 w=$width l=$length" \
        "ibranch gate 0 [branch_at $celsius]" \
        .control op "echo \"gate = \$&v(gate)\"" .endc .end]
    return [join $lines \n]\n
}

# one Q1 against eight units at the same current
proc ptat_deck {} {
    set lines [list "* eldref delta VF at 27 C" ".lib [eldref::ngspice::library] tt" ".temp 27" \
        "xq1 0 0 one sky130_fd_pr__pnp_05v5_W3p40L3p40" "ione 0 one 1.5u"]
    for {set unit 0} {$unit < 8} {incr unit} {
        lappend lines "xq8_$unit 0 0 eight sky130_fd_pr__pnp_05v5_W3p40L3p40"
    }
    lappend lines "ieight 0 eight 1.5u" .control op \
        {echo "veb_one = $&v(one)"} {echo "veb_eight = $&v(eight)"} .endc .end
    return [join $lines \n]\n
}

# simulations
set logs {}
if {$refused} {
    set failure "the default sizing was refused: $result"
} elseif {[catch {
    eldref::ngspice::run_all $work [dict create \
        loop [loop_deck] mirror [headroom_deck mirror] cascode [headroom_deck cascode] \
        ptat [ptat_deck]]
} logs]} {
    set failure $logs
}

proc figure {run name} {
    if {[info exists ::failure]} {
        error $::failure
    }
    dict get [eldref::ngspice::figures [dict get $::logs $run] [list $name]] $name
}

# committed sizings

test engine-1.1 {default sizing is not refused, its cascode gate clears the bias sink (R12)} -body {
    if {$refused} {
        error $result
    }
    set cascode [dict get $result headroom cascode]
    expr {[dict get $cascode gate] >= [dict get $cascode need]}
} -result 1

# The sizings with their null take minutes, so these cases read what make check-sizing
# wrote into build/views before the tests, and a missing file fails them.
test engine-1.2 {bin/eldref size gives the committed default sizing} -body {
    same_file build/views/eldref_bgr.sizing.yaml views/eldref_bgr.sizing.yaml
} -result 1

test engine-1.3 {bin/eldref size gives the committed 1.62 to 1.95 V sizing} -body {
    same_file build/views/eldref_bgr_1v62_1v95.sizing.yaml views/eldref_bgr_1v62_1v95.sizing.yaml
} -result 1

test engine-1.5 {the first sizing alone, before the null, is written with -first} -body {
    set run [eldref size spec/eldref_bgr.yaml -first -o $work/first.yaml]
    set first [yaml::yaml2dict -file $work/first.yaml]
    list {*}$run [dict exists $first null] [dict get $first counts r3]
} -result {0 {} 0 8}

test engine-1.4 {the two windows get different mirror legs} -body {
    set default [yaml::yaml2dict -file views/eldref_bgr.sizing.yaml]
    set window [yaml::yaml2dict -file views/eldref_bgr_1v62_1v95.sizing.yaml]
    list [expr {[dict get $default mirror w_um] != [dict get $window mirror w_um]}] \
        [expr {[dict get $default mirror l_um] != [dict get $window mirror l_um]}]
} -result {1 1}

# refusals

test engine-2.1 {a 1.96 V window is refused on supply.max_v (R7)} -body {
    join [eldref size $cases/window_1v62_1v96.yaml -o $work/refused.yaml]
} -match regexp -result {^1 eldref: tests/cases/spec/window_1v62_1v96\.yaml:\d+: supply\.max_v .*R7}

test engine-2.2 {a 1.2 to 1.6 V window is refused with the missing millivolts at sf} -body {
    lassign [eldref size $cases/window_1v2_1v6.yaml -o $work/refused.yaml] status message
    if {![regexp {sf corner.* sits at ([0-9.]+) V, (\d+) mV short of the ([0-9.]+) V} \
            $message -> gate short need]} {
        error "no corner and shortfall in: $message"
    }
    list $status [string match *window_1v2_1v6.yaml* $message] \
        [expr {abs(($need - $gate) * 1000 - $short) <= 1}] [expr {$short > 0}]
} -result {1 1 1 1}

test engine-2.3 {an unknown kit is refused by name} -body {
    join [eldref size $cases/unknown_kit.yaml -o $work/refused.yaml]
} -match regexp -result {^1 eldref: tests/cases/spec/unknown_kit\.yaml:\d+: kit nokit }

test engine-2.4 {n = 1 is refused} -body {
    join [eldref size $cases/n_1.yaml -o $work/refused.yaml]
} -match regexp -result {^1 eldref: tests/cases/spec/n_1\.yaml:\d+: n = 1 }

test engine-2.5 {a missing specification file is refused by name} -body {
    join [eldref size $work/absent.yaml -o $work/refused.yaml]
} -match regexp -result {^1 eldref: build/test/engine/absent\.yaml:\d+: cannot read}

test engine-2.6 {no arguments print the usage with status 2} -body {
    join [eldref]
} -match regexp -result {^2 usage: bin/eldref size SPEC}

test engine-2.7 {refused runs write no sizing} -body {
    file exists $work/refused.yaml
} -result 0

# vbe fit

test engine-3.1 {every simulated VEB lies within max_residual of the fit, and one reaches it} -body {
    set fit [dict get $result fit]
    set residual [dict get $fit max_residual]
    set outside {}
    set largest 0.0
    foreach celsius [lindex [dict get $result vf_curve] 0] veb [lindex [dict get $result vf_curve] 1] {
        set deviation [expr {abs($veb - [eldref::equations::vbe_value $fit $celsius])}]
        if {$deviation > $residual + 1e-12} {
            lappend outside $celsius $deviation
        }
        set largest [expr {max($largest, $deviation)}]
    }
    list $outside [near $largest $residual 1e-6]
} -result {{} 1}

test engine-3.2 {VEB at 100 C from the fitted constants by hand} -body {
    set fit [dict get $result fit]
    set T [expr {100 + 273.15}]
    set T0 300.15
    set vg0 [dict get $fit vg0]
    set hand [expr {$vg0 - ($vg0 - [dict get $fit veb0]) * $T / $T0
        - [dict get $fit eta_alpha] * 8.617333262e-5 * $T * log($T / $T0)}]
    expr {abs($hand - [veb_at 100]) <= [dict get $fit max_residual] + 1e-6}
} -result 1

test engine-4.1 {fitted slope at the centre against a central difference of the simulated VEB} -body {
    set centre [dict get $result centre]
    set below [expr {$centre - 2.5}]
    set above [expr {$centre + 2.5}]
    set difference [expr {([veb_at $above] - [veb_at $below]) / ($above - $below)}]
    list $centre [near [dict get $result slope] $difference 0.02]
} -result {42.5 1}

# resistances

test engine-5.1 {R2/R3 against -slope of VF over the slope of delta VF, by hand} -body {
    set hand [expr {-[dict get $result slope] / [dict get $result dvf slope]}]
    set exact [dict get $result exact]
    list [near [dict get $exact ratio] $hand 1e-6] \
        [near [expr {[dict get $exact r2] / [dict get $exact r3]}] $hand 1e-6]
} -result {1 1}

test engine-5.2 {R4 against VREF / (VF/R2 + delta VF / R3) by hand} -body {
    set exact [dict get $result exact]
    set hand [expr {0.6 / ([dict get $result fit veb0] / [dict get $exact r2]
        + [dict get $result dvf anchor] / [dict get $exact r3])}]
    near [dict get $exact r4] $hand 1e-6
} -result 1

test engine-5.3 {delta VF at 27 C against Q1 and eight units simulated at 1.5 uA each side, within 0.1 mV} -body {
    set simulated [expr {[figure ptat veb_one] - [figure ptat veb_eight]}]
    expr {abs($simulated - [dict get $result dvf anchor]) < 1e-4}
} -result 1

test engine-5.4 {delta VF lies above Vt ln 8 by the emission coefficient, less than 2%} -body {
    set ratio [expr {[dict get $result dvf anchor] / [dict get $result dvf ideal]}]
    puts "delta VF over Vt ln 8 at 27 C: [format %.4f $ratio]"
    expr {$ratio > 1.0 && $ratio < 1.02}
} -result 1

# core loop

test engine-6.1 {simulated VREF against rounding.vref_v within 1%} -body {
    near [figure loop vref_zero] [dict get $sizing rounding vref_v] 0.01
} -result 1

test engine-6.2 {simulated branch current against loop.branch_current_ua within 2%} -body {
    near [expr {[figure loop branch_current] * 1e6}] [dict get $sizing loop branch_current_ua] 0.02
} -result 1

test engine-6.3 {simulated offset gain against loop.offset_gain within 10% (R11)} -body {
    set gain [expr {([figure loop vref_plus] - [figure loop vref_minus]) / 2e-3}]
    near $gain [dict get $sizing loop offset_gain] 0.1
} -result 1

# headroom

test engine-7.1 {mirror gate against a diode-connected mirror leg, within 5 mV} -body {
    expr {abs([figure mirror gate] - [dict get $sizing headroom mirror_gate_v]) <= 5e-3}
} -result 1

test engine-7.2 {cascode gate against a diode-connected cascode with body bias, within 5 mV} -body {
    expr {abs([figure cascode gate] - [dict get $sizing headroom cascode_gate_v]) <= 5e-3}
} -result 1

test engine-7.3 {simulated mirror and cascode gates clear their needs} -body {
    set headroom [dict get $sizing headroom]
    list [expr {[figure mirror gate] >= [dict get $headroom mirror_gate_need_v]}] \
        [expr {[figure cascode gate] >= [dict get $headroom cascode_gate_need_v]}]
} -result {1 1}

# thesis slope, compared only

test engine-8.1 {sky130 VEB slope over -20 to 120 C beside the thesis's -1.812 mV/C} -body {
    set fit [dict get $result fit]
    set slope [expr {([eldref::equations::vbe_value $fit 120] - [eldref::equations::vbe_value $fit -20]) / 140}]
    puts [format "VEB slope over -20 to 120 C: sky130 %.3f mV/C, A Sub 1 V Bandgap Reference\
        Circuit (section 3.2.2) -1.812 mV/C" [expr {$slope * 1e3}]]
    expr {$slope < 0 && $slope > -Inf}
} -result 1

cleanupTests
