package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc
set committed views/eldref_bgr.sizing.yaml
set work build/test/res_array
set names {r2a r2b r3 r4}
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc committed_counts {} {
    set text [read_text $::committed]
    foreach name $::names {
        regexp -line "^  $name: (\\d+)\\s*$" $text -> count
        dict set counts $name $count
    }
    return $counts
}

# the committed sizing with other counts
proc sizing {name counts} {
    set text [read_text $::committed]
    dict for {resistor count} $counts {
        if {![regsub -line "^  $resistor: .*$" $text "  $resistor: $count" text]} {
            error "no count of $resistor in $::committed"
        }
    }
    file mkdir $::work/$name
    set channel [open $::work/$name/sizing.yaml w]
    puts -nonewline $channel $text
    close $channel
    return $::work/$name/sizing.yaml
}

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

# one run of the generator per set of counts, shared by the cases
proc generate {name {counts {}}} {
    if {[dict exists $::runs $name]} {
        return [dict get $::runs $name]
    }
    set path [expr {[llength $counts] ? [sizing $name $counts] : $::committed}]
    set folder $::work/$name
    lassign [magic_run layout/res_array.tcl [list ELDREF_SIZING $path ELDREF_BUILD $folder]] code output
    set run [dict create code $code output $output folder $folder]
    dict set ::runs $name $run
    return $run
}
set runs {}

# strips in the written cell, by resistor
proc drawn {run} {
    set path [dict get $run folder]/mag/eldref_res_array.mag
    if {![file exists $path]} {
        return "no layout"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^use \S+\s+([a-z0-9]+)_\d+\s*$} $line -> resistor]} {
            dict incr found $resistor
        }
    }
    return [lmap resistor [concat $::names dummy] {
        list $resistor [expr {[dict exists $found $resistor] ? [dict get $found $resistor] : 0}]
    }]
}

proc printed {run resistor} {
    set pattern "^eldref_res_array: $resistor \\d+ units, centroid .*, offset (\\S+) um, bound (\\S+) um$"
    if {![regexp -line $pattern [dict get $run output] -> offset bound]} {
        return {}
    }
    return [list $offset $bound]
}

# printed offsets against printed bounds
proc bounds {run} {
    return [lmap resistor $::names {
        set values [printed $run $resistor]
        if {![llength $values]} {
            list $resistor "not printed"
        } else {
            lassign $values offset bound
            list $resistor [expr {$offset <= $bound ? "within" : "past"}]
        }
    }]
}

proc verdict {run} {
    return [list [dict get $run code] [drawn $run] [bounds $run]]
}

set within {{r2a within} {r2b within} {r3 within} {r4 within}}

test res_array-1.1 {committed sizing} -body {
    verdict [generate committed]
} -result [list 0 [concat [lmap {name count} [committed_counts] {list $name $count}] {{dummy 6}}] $within]

test res_array-1.2 {R2a, R2b and R4 odd: 79, 79, 8, 39} -body {
    verdict [generate odd_three {r2a 79 r2b 79 r3 8 r4 39}]
} -result [list 0 {{r2a 79} {r2b 79} {r3 8} {r4 39} {dummy 6}} $within]

test res_array-1.3 {every count odd: 79, 79, 9, 39} -body {
    verdict [generate odd_four {r2a 79 r2b 79 r3 9 r4 39}]
} -result [list 0 {{r2a 79} {r2b 79} {r3 9} {r4 39} {dummy 6}} $within]

test res_array-1.4 {R2a and R2b odd only: 79, 79, 8, 40} -body {
    verdict [generate odd_two {r2a 79 r2b 79 r3 8 r4 40}]
} -result [list 0 {{r2a 79} {r2b 79} {r3 8} {r4 40} {dummy 6}} $within]

test res_array-2.1 {R2a beside the centre strip lies one pitch over 79 units out, 1.17 / 79 by hand, on its bound} -body {
    printed [generate odd_three {r2a 79 r2b 79 r3 8 r4 39}] r2a
} -result {0.0148 0.0148}

test res_array-2.2 {R2b mirrors R2a about the centre strip} -body {
    set output [dict get [generate odd_three {r2a 79 r2b 79 r3 8 r4 39}] output]
    regexp -line -inline {centroid \(\S+, \S+\)} [lsearch -inline -regexp [split $output \n] {: r2b }]
} -result {{centroid (-0.015, 0.000)}}

test res_array-2.3 {R3 of 9 spread over three strips, half a pitch over 9 units out, 0.585 / 9 by hand} -body {
    printed [generate odd_four {r2a 79 r2b 79 r3 9 r4 39}] r3
} -result {0.0650 0.1300}

test res_array-2.4 {R3 of one unit cannot spread and stands past its bound} -body {
    set run [generate single_r3 {r2a 79 r2b 79 r3 1 r4 39}]
    list [dict get $run code] [printed $run r3] [file exists [dict get $run folder]/gds/eldref_res_array.gds] \
        [regexp -line {^eldref_res_array: .*r3 centroid lies 1.7550 um from the array centre, past its bound of 1.1700 um} \
            [dict get $run output]]
} -result {1 {1.7550 1.1700} 0 1}

test res_array-3.1 {missing sizing file} -body {
    lassign [magic_run layout/res_array.tcl [list ELDREF_SIZING $work/absent.yaml ELDREF_BUILD $work/absent]] code output
    list $code [regexp -line {^eldref_res_array: .*absent.yaml is not readable} $output]
} -result {1 1}

cleanupTests
