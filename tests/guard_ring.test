package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc
set built build/eldref_bgr/mag/eldref_pnp_array.mag
set work build/test/guard_ring
file delete -force $work
file mkdir $work

proc magic_run {script settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1} output options]
    foreach {name value} $settings {
        unset ::env($name)
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    return [list $code $output]
}

proc check {layout {sizing views/eldref_bgr.sizing.yaml}} {
    lassign [magic_run checks/guard_ring.tcl [list ELDREF_LAYOUT $layout ELDREF_SIZING $sizing ELDREF_WORK $::work]] code output
    set verdict [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) guard_ring}]
    return [list $code $verdict]
}

proc mutant {name mutation} {
    set copy $::work/$name/eldref_pnp_array
    lassign [magic_run tests/mutate_pnp_array.tcl [list ELDREF_LAYOUT $::built ELDREF_COPY $copy ELDREF_MUTATION $mutation]] code output
    if {$code} {
        error "mutation $mutation failed: $output"
    }
    return $copy.mag
}

# the generator writes under build/ of the folder it runs in, once for each folder of this run
proc array_for {name sizing} {
    set folder $::work/$name
    set layout $folder/build/eldref_bgr/mag/eldref_pnp_array.mag
    if {[file exists $layout]} {
        return $layout
    }
    file mkdir $folder
    set sizing [file normalize $sizing]
    cd $folder
    try {
        lassign [magic_run [file join $::root layout pnp_array.tcl] [list ELDREF_SIZING $sizing]] code output
    } finally {
        cd $::root
    }
    if {$code || ![file exists $layout]} {
        error "no array built from $sizing: $output"
    }
    return $layout
}

test guard_ring-1.1 {the built array passes} -body {
    check $built
} -match glob -result {0 {PASS guard_ring:*25 PNP units}}

test guard_ring-2.1 {outer ring removed with the cells' own rings in place} -body {
    check [mutant ring_removed ring_removed]
} -match glob -result {1 {FAIL guard_ring: guard ring missing*}}

test guard_ring-2.2 {left side of the ring cut} -body {
    check [mutant cut_left cut_left]
} -match glob -result {1 {FAIL guard_ring: guard ring open*}}

test guard_ring-2.3 {top side of the ring cut} -body {
    check [mutant cut_top cut_top]
} -match glob -result {1 {FAIL guard_ring: guard ring open*}}

test guard_ring-3.1 {one Q8 unit moved east by one grid step of centroid} -body {
    check [mutant q8_east_limit {move Q8_0 0.04 0}]
} -match glob -result {0 {PASS guard_ring:*}}

test guard_ring-3.2 {one Q8 unit moved east just past one grid step of centroid} -body {
    check [mutant q8_east {move Q8_0 0.045 0}]
} -match glob -result {1 {FAIL guard_ring: centroids of Q1 and Q8*}}

test guard_ring-3.3 {one Q8 unit moved west just past one grid step of centroid} -body {
    check [mutant q8_west {move Q8_3 -0.045 0}]
} -match glob -result {1 {FAIL guard_ring: centroids of Q1 and Q8*}}

test guard_ring-3.4 {Q1 moved north off the Q8 centroid} -body {
    check [mutant q1_north {move Q1 0 0.01}]
} -match glob -result {1 {FAIL guard_ring: centroids of Q1 and Q8*}}

test guard_ring-3.5 {printed centroid offset of one Q8 unit moved by 0.08 um, 0.08 / 8 by hand} -body {
    set copy [mutant q8_printed {move Q8_6 0.08 0}]
    lassign [magic_run checks/guard_ring.tcl [list ELDREF_LAYOUT $copy ELDREF_WORK $work]] code output
    lsearch -inline -regexp [split $output \n] {^centroid:}
} -result {centroid: Q8 lies 0.0100 um, 0.0000 um from Q1}

test guard_ring-4.1 {missing layout file} -body {
    check $work/absent/eldref_pnp_array.mag
} -match glob -result {1 {FAIL guard_ring: *no such file}}

test guard_ring-4.2 {garbled layout file} -body {
    check tests/cases/garbled/eldref_pnp_array.mag
} -match glob -result {1 {FAIL guard_ring: *eldref_pnp_array.mag:6: unreadable rect line}}

test guard_ring-4.3 {layout file cut short} -body {
    set channel [open $built r]
    set text [read $channel]
    close $channel
    file mkdir $work/short
    set channel [open $work/short/eldref_pnp_array.mag w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    check $work/short/eldref_pnp_array.mag
} -match glob -result {1 {FAIL guard_ring: *}}

test guard_ring-4.4 {missing sizing file} -body {
    check $built $work/absent.yaml
} -match glob -result {1 {FAIL guard_ring: *no such file}}

test guard_ring-4.5 {sizing with more units than the array holds} -body {
    check $built tests/cases/sizing_26_units.yaml
} -match glob -result {1 {FAIL guard_ring: *asks for 26}}

set one_q8 tests/cases/sizing_1_q8_unit.yaml

test guard_ring-5.1 {array of one Q8 unit checked against the committed sizing of eight} -body {
    check [array_for one_q8 $one_q8]
} -result {1 {FAIL guard_ring: eldref_pnp_array needs Q1 and 8 units Q8_*, found 1 Q8 units}}

test guard_ring-5.2 {built array of eight checked against a sizing of one Q8 unit} -body {
    check $built $one_q8
} -result {1 {FAIL guard_ring: eldref_pnp_array needs Q1 and 1 units Q8_*, found 8 Q8 units}}

test guard_ring-5.3 {array of one Q8 unit with its own sizing has no common centroid} -body {
    check [array_for one_q8 $one_q8] $one_q8
} -result {1 {FAIL guard_ring: centroids of Q1 and Q8 differ by more than one grid step}}

test guard_ring-5.4 {the one Q8 unit sits one pitch below and left of Q1} -body {
    set layout [array_for one_q8 $one_q8]
    lassign [magic_run checks/guard_ring.tcl [list ELDREF_LAYOUT $layout ELDREF_SIZING $one_q8 ELDREF_WORK $work]] code output
    lsearch -inline -regexp [split $output \n] {^centroid:}
} -result {centroid: Q8 lies -6.4400 um, -6.4400 um from Q1}

cleanupTests
