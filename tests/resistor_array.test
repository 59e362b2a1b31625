package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).magicrc
set built build/eldref_bgr/mag/eldref_res_array.mag
set second build/eldref_bgr_1v62_1v95/mag/eldref_res_array.mag
set sizing views/eldref_bgr.sizing.yaml
set work build/test/resistor_array
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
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

proc run_check {layout sizing} {
    magic_run checks/resistor_array.tcl [list ELDREF_LAYOUT $layout ELDREF_SIZING $sizing]
}

proc check {layout {sizing {}}} {
    if {$sizing eq ""} {
        set sizing $::sizing
    }
    lassign [run_check $layout $sizing] code output
    set verdict [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) resistor_array}]
    return [list $code $verdict]
}

proc centroid {layout resistor} {
    lassign [run_check $layout $::sizing] code output
    lsearch -inline -regexp [split $output \n] "^centroid: $resistor "
}

proc mutant {name mutation} {
    set copy $::work/$name/eldref_res_array
    lassign [magic_run tests/mutate_res_array.tcl [list ELDREF_LAYOUT $::built ELDREF_COPY $copy ELDREF_MUTATION $mutation]] code output
    if {$code || ![file exists $copy.mag]} {
        error "mutation $mutation failed: $output"
    }
    return $copy.mag
}

# the built layout with one line replaced
proc garbled {name pattern replacement} {
    set lines [split [read_text $::built] \n]
    set index [lsearch -regexp $lines $pattern]
    lset lines $index $replacement
    return [list [write_text $::work/$name/eldref_res_array.mag [join $lines \n]] [expr {$index + 1}]]
}

# the committed sizing with other values
proc sizing_with {name args} {
    set text [read_text $::sizing]
    foreach {key value} $args {
        if {![regsub -line "^(  $key:) .*$" $text "\\1 $value" text]} {
            error "no $key in $::sizing"
        }
    }
    return [write_text $::work/$name/sizing.yaml $text]
}

# an array drawn by the generator from other counts, with its sizing
proc drawn {name args} {
    set path [sizing_with $name {*}$args]
    lassign [magic_run layout/res_array.tcl [list ELDREF_SIZING $path ELDREF_BUILD $::work/$name]] code output
    if {$code} {
        error "no array drawn from $path: $output"
    }
    return [list $::work/$name/mag/eldref_res_array.mag $path]
}

# rows of the built strip cell, each {x y strips} with the left end of the row at x, y in um
proc field {name rows} {
    set folder $::work/$name
    file mkdir $folder
    set lines [split [read_text $::built] \n]
    set use [lsearch -regexp $lines {^use }]
    set strip_cell [lindex [lindex $lines $use] 1]
    file copy -force [file join [file dirname $::built] $strip_cell.mag] $folder
    set text [join [lrange $lines 0 3] \n]\n
    set numbers {}
    foreach row $rows {
        lassign $row x y strips
        foreach strip $strips {
            dict incr numbers $strip
            append text "use $strip_cell  ${strip}_[dict get $numbers $strip]\n" \
                [lindex $lines $use+1]\n \
                [format "transform 1 0 %d 0 1 %d\n" [expr {round($x * 200)}] [expr {round($y * 200)}]] \
                [lindex $lines $use+3]\n
            set x [expr {$x + 1.17}]
        }
    }
    append text "<< end >>\n"
    return [write_text $folder/eldref_res_array.mag $text]
}

# three rows from half a sequence: the middle row holds the half and its mirror, the bottom row
# the half and the top row the mirror, each given by the left end of the row in um
proc stepped_field {name half bottom middle top} {
    set mirror [lreverse $half]
    field $name [list \
        [list {*}$bottom [list dummy {*}$half dummy]] \
        [list {*}$middle [list dummy {*}$half {*}$mirror dummy]] \
        [list {*}$top [list dummy {*}$mirror dummy]]]
}

# exit code, how many centroids lie right on the centre, and the verdict
proc centred {layout sizing} {
    lassign [run_check $layout $sizing] code output
    list $code \
        [regexp -all -line {^centroid: .* lies -?0\.0000 um, -?0\.0000 um from the centre} $output] \
        [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) resistor_array}]
}

# strips sit 1.17 um apart, and one grid step is 0.005 um

test resistor_array-1.1 {the built array of the default window passes} -body {
    check $built
} -match glob -result {0 {PASS resistor_array:*all 3 rows end in dummies}}

test resistor_array-1.2 {the built array of the second window passes against its own sizing} -body {
    check $second views/eldref_bgr_1v62_1v95.sizing.yaml
} -match glob -result {0 {PASS resistor_array:*all 3 rows end in dummies}}

test resistor_array-1.3 {make check-layout runs both checks on the default window} -body {
    set code [catch {exec make check-layout 2>@1} output]
    list $code [regexp -all -line {^PASS (guard_ring|resistor_array):} $output]
} -result {0 2}

test resistor_array-1.4 {an array drawn with R2a, R2b and R4 odd, 79, 79, 8, 39, passes with R2a and R2b on their bounds} -body {
    check {*}[drawn odd_three r2a 79 r2b 79 r4 39]
} -match glob -result {0 {PASS resistor_array:*}}

test resistor_array-1.5 {an array drawn with every count odd, 79, 79, 9, 39, passes} -body {
    check {*}[drawn odd_four r2a 79 r2b 79 r3 9 r4 39]
} -match glob -result {0 {PASS resistor_array:*}}

# Magic drops a use that lands on an identical one, so a swap moves one strip out of the way first
test resistor_array-2.1 {neighbouring R3 and R2a strips swapped, each centroid one pitch over its count off, on its bound} -body {
    check [mutant r3_r2a_swap {{move r2a_14 0 30} {move r3_2 1.17 0} {move r2a_14 -1.17 -30}}]
} -match glob -result {0 {PASS resistor_array:*}}

test resistor_array-2.2 {an R3 strip moved east one grid step past one pitch} -body {
    check [mutant r3_east {{move r3_2 1.175 0}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R3 lies 0\.1469 um off, past 0\.146\d um\}$}

test resistor_array-2.3 {an R2a strip moved west one grid step past one pitch} -body {
    check [mutant r2a_west {{move r2a_14 -1.175 0}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R2a lies 0\.0147 um off, past 0\.0146 um\}$}

test resistor_array-2.4 {an R4 strip of the middle row moved north one grid step past one pitch} -body {
    check [mutant r4_north {{move r4_20 0 1.175}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R4 lies 0\.0301 um off, past 0\.0300 um\}$}

test resistor_array-2.5 {an R2b strip of the middle row moved south one grid step past one pitch} -body {
    check [mutant r2b_south {{move r2b_41 0 -1.175}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R2b lies 0\.0147 um off, past 0\.0146 um\}$}

test resistor_array-2.6 {an R4 strip of the middle row moved south by one pitch lands on the bound of R4} -body {
    check [mutant r4_south_limit {{move r4_20 0 -1.17}}]
} -match glob -result {0 {PASS resistor_array:*}}

test resistor_array-2.7 {printed centroid of R3 with one strip moved 2.34 um south, 2.34 / 8 by hand} -body {
    centroid [mutant r3_printed {{move r3_5 0 -2.34}}] R3
} -result {centroid: R3 of 8 strips lies 0.0000 um, -0.2925 um from the centre, 0.2925 um against a bound of 0.1462 um}

test resistor_array-3.1 {R3 further off than R4, both named} -body {
    check [mutant r3_more {{move r3_2 2.345 0} {move r4_20 1.175 0}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R3 lies 0\.2931 um off, past \S+ um, R4 lies 0\.0301 um off, past 0\.0300 um\}$}

test resistor_array-3.2 {R4 further off than R3, both named} -body {
    check [mutant r4_more {{move r3_2 1.175 0} {move r4_20 2.345 0}}]
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R3 lies 0\.1469 um off, past \S+ um, R4 lies 0\.0601 um off, past 0\.0300 um\}$}

test resistor_array-4.1 {left end dummy of the bottom row removed} -body {
    check [mutant no_dummy_1 {{delete dummy_1}}]
} -result {1 {FAIL resistor_array: row 1 of eldref_res_array ends in r2a_1 on the left, where an end dummy belongs}}

test resistor_array-4.2 {right end dummy of the top row removed} -body {
    check [mutant no_dummy_6 {{delete dummy_6}}]
} -result {1 {FAIL resistor_array: row 3 of eldref_res_array ends in r2a_80 on the right, where an end dummy belongs}}

test resistor_array-4.3 {right end dummy of the middle row moved out by one grid step} -body {
    check [mutant dummy_3_out {{move dummy_3 0.005 0}}]
} -result {1 {FAIL resistor_array: dummy_3 stands 1.1750 um across and 0.0000 um up from r2b_27, where one strip pitch of 1.1700 um across belongs}}

test resistor_array-4.4 {left end dummy of the middle row moved in by one grid step} -body {
    check [mutant dummy_4_in {{move dummy_4 0.005 0}}]
} -result {1 {FAIL resistor_array: dummy_4 stands 1.1650 um across and 0.0000 um up from r2b_54, where one strip pitch of 1.1700 um across belongs}}

test resistor_array-4.5 {left end dummy of the top row moved north by one grid step} -body {
    check [mutant dummy_5_north {{move dummy_5 0 0.005}}]
} -result {1 {FAIL resistor_array: dummy_5 stands 1.1700 um across and 0.0050 um up from r2a_54, where one strip pitch of 1.1700 um across belongs}}

test resistor_array-4.6 {right end dummy of the bottom row swapped with its neighbour} -body {
    check [mutant dummy_2_inside {{move r2a_27 0 30} {move dummy_2 -1.17 0} {move r2a_27 1.17 -30}}]
} -result {1 {FAIL resistor_array: dummy_2 stands inside row 1 of eldref_res_array, away from the row's ends}}

test resistor_array-5.1 {missing layout file} -body {
    check $work/absent/eldref_res_array.mag
} -match glob -result {1 {FAIL resistor_array: *absent/eldref_res_array.mag: no such file}}

test resistor_array-5.2 {garbled rect line} -body {
    lassign [garbled rect {^rect } {rect -9519 -5261 9519}] path line
    string map [list :$line: :LINE:] [check $path]
} -match glob -result {1 {FAIL resistor_array: *eldref_res_array.mag:LINE: unreadable rect line}}

test resistor_array-5.3 {garbled transform line of a strip} -body {
    lassign [garbled transform {^transform } {transform 1 0 -8190 0 1}] path line
    string map [list :$line: :LINE:] [check $path]
} -match glob -result {1 {FAIL resistor_array: *eldref_res_array.mag:LINE: unreadable transform line}}

test resistor_array-5.4 {layout file cut short} -body {
    set text [read_text $built]
    check [write_text $work/short/eldref_res_array.mag [string range $text 0 [expr {[string length $text] / 2}]]]
} -match glob -result {1 {FAIL resistor_array: *}}

test resistor_array-5.5 {layout without its strip cell beside it} -body {
    file mkdir $work/lone
    file copy -force $built $work/lone/eldref_res_array.mag
    check $work/lone/eldref_res_array.mag
} -match glob -result {1 {FAIL resistor_array: * is a strip 0.0050 um wide in sky130_fd_pr__res_high_po_0p69_*, the sizing asks for 0.69 um}}

test resistor_array-5.6 {missing sizing file} -body {
    check $built $work/absent.yaml
} -match glob -result {1 {FAIL resistor_array: *absent.yaml: no such file}}

test resistor_array-5.7 {sizing with one unit of R4 more than the array holds} -body {
    check $built [sizing_with r4_40 r4 40]
} -result {1 {FAIL resistor_array: eldref_res_array holds 39 strips of R4, the sizing asks for 40}}

test resistor_array-5.8 {sizing with a wider strip than the array holds} -body {
    check $built [sizing_with wide width_um 1.41]
} -match glob -result {1 {FAIL resistor_array: * is a strip 0.6900 um wide in *, the sizing asks for 1.41 um}}

test resistor_array-5.9 {sizing with five rows} -body {
    check $built [sizing_with five_rows rows 5]
} -result {1 {FAIL resistor_array: eldref_res_array has 3 rows of strips, the sizing asks for 5}}

test resistor_array-5.10 {sizing without the dummies of each row} -body {
    check $built [sizing_with no_dummies dummies_per_row x]
} -match glob -result {1 {FAIL resistor_array: *counts.dummies_per_row is missing or not a number}}

# centre of an uneven strip field

# Each resistor keeps half its strips in the middle row and a quarter in each outer row, and the top
# row mirrors the bottom one, so every centroid lies at half the middle row's centre plus a quarter of
# each outer row's centre. The field centre follows the outermost strips instead, so moving one row
# parts the two.
set wide_half {r2a r2b r4 r2a r2b r2a r3 r2b r4 r2a r2b r2a r2b r4 r2b r2a}
set wide_sizing [sizing_with wide_field r2a 24 r2b 24 r3 4 r4 12]
set tall_half {r2a r2b r4 r3 r2b r2a}
set tall_sizing [sizing_with tall_field r2a 8 r2b 8 r3 4 r4 4]

# The failing fields put the centroids where a check with x and y exchanged would find the centre,
# one grid step along each axis beyond the last point inside the bound of R2a and R2b.
test resistor_array-6.1 {a field 43.29 um wide and 27.34 um tall, its centre 2.34 um right of the middle row's, every centroid on it} -body {
    centred [stepped_field wide_centred $wide_half {4.095 -13.67} {-19.305 0} {-14.625 13.67}] $wide_sizing
} -match glob -result {0 4 {PASS resistor_array:*all 3 rows end in dummies}}

test resistor_array-6.2 {a field wider than tall, its top row 0.14 um up and right, centroids 0.035 um right of and below the centre} -body {
    check [stepped_field wide_off $wide_half {1.72 -13.74} {-21.68 -0.07} {-16.86 13.74}] $wide_sizing
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R2a lies 0\.0495 um off, past 0\.048\d um, R2b lies 0\.0495 um off, past 0\.048\d um\}$}

test resistor_array-6.3 {a field 21.06 um wide and 27.34 um tall, its centre 2.925 um right of the middle row's, every centroid on it} -body {
    centred [stepped_field tall_centred $tall_half {5.265 -13.67} {-7.605 0} {-1.755 13.67}] $tall_sizing
} -match glob -result {0 4 {PASS resistor_array:*all 3 rows end in dummies}}

test resistor_array-6.4 {a field taller than wide, its top row 0.42 um down and left, centroids 0.105 um left of and above the centre} -body {
    check [stepped_field tall_off $tall_half {2.445 -13.46} {-10.425 0.21} {-4.995 13.46}] $tall_sizing
} -match regexp -result {^1 \{FAIL resistor_array: centroids off the centre of eldref_res_array: R2a lies 0\.1485 um off, past 0\.146\d um, R2b lies 0\.1485 um off, past 0\.146\d um\}$}

cleanupTests
