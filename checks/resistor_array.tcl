package require yaml
source [file join [file dirname [info script]] common.tcl]

proc fail {message} {
    puts "FAIL resistor_array: $message"
    exit 1
}

# poly.9 of the kit, the space between resistor strips
set strip_space_um 0.48

set resistors {r2a r2b r3 r4}
set names {r2a R2a r2b R2b r3 R3 r4 R4}

proc sizing_value {spec sizing path kind} {
    if {[catch {dict get $spec {*}$path} value] || ![string is $kind -strict $value]} {
        fail "$sizing: [join $path .] is missing or not a number"
    }
    return $value
}

proc microns {value} {
    global grid
    return [format %.4f [expr {$value * $grid}]]
}

proc main {} {
    global resistors names strip_space_um grid

    # layout and sizing

    set layout [setting ELDREF_LAYOUT build/eldref_bgr/mag/eldref_res_array.mag]
    set sizing [setting ELDREF_SIZING views/eldref_bgr.sizing.yaml]
    foreach path [list $layout $sizing] {
        if {![file readable $path] || ![file isfile $path]} {
            fail "$path: no such file"
        }
    }
    if {[catch {yaml::yaml2dict -file $sizing} spec]} {
        fail "$sizing: not readable as YAML"
    }
    foreach resistor $resistors {
        dict set expected $resistor [sizing_value $spec $sizing [list counts $resistor] integer]
    }
    set row_dummies [sizing_value $spec $sizing {counts dummies_per_row} integer]
    set rows_expected [sizing_value $spec $sizing {resistor rows} integer]
    set width_um [sizing_value $spec $sizing {resistor width_um} double]
    if {$row_dummies < 2 || $row_dummies % 2} {
        fail "$sizing: counts.dummies_per_row is $row_dummies, but each row needs the same number of dummies at both ends"
    }
    set end_dummies [expr {$row_dummies / 2}]
    check_format $layout

    set cell [file rootname [file tail $layout]]
    drc off
    units internal
    snap internal
    load [file rootname $layout]
    box values 0 0 2 2
    units microns
    set grid [expr {[lindex [box values] 2] / 2.0}]
    units internal
    set pitch [expr {($width_um + $strip_space_um) / $grid}]

    # strips by instance name

    set strips {}
    set found {}
    set defs {}
    select top cell
    foreach instance [lsort -dictionary [instance list children]] {
        if {![regexp {^(r2a|r2b|r3|r4|dummy)_[0-9]+$} $instance -> resistor]} {
            fail "$cell holds $instance, which is neither a resistor strip nor an end dummy"
        }
        select cell $instance
        lassign [box values] x1 y1 x2 y2
        lappend strips [dict create name $instance resistor $resistor \
            x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] y1 $y1 y2 $y2]
        dict incr found $resistor
        dict set defs [instance list celldef $instance] $instance
    }
    select clear
    foreach resistor $resistors {
        set count [expr {[dict exists $found $resistor] ? [dict get $found $resistor] : 0}]
        if {$count != [dict get $expected $resistor]} {
            fail "$cell holds $count strips of [dict get $names $resistor], the sizing asks for [dict get $expected $resistor]"
        }
    }

    # strip width

    # a strip cell that Magic cannot find is created empty and keeps the box of its use line,
    # so the check measures the contacts inside each strip cell rather than the instance
    set width [expr {$width_um / $grid}]
    dict for {def instance} $defs {
        load $def
        select top cell
        set bbox [box values]
        select clear
        box values {*}$bbox
        select area xpolycontact
        lassign [select bbox] x1 - x2 -
        select clear
        if {abs($x2 - $x1 - $width) > 0.5} {
            fail "$instance is a strip [microns [expr {$x2 - $x1}]] um wide in $def, the sizing asks for $width_um um"
        }
    }

    # rows

    # a new row starts where the centres step up by more than half a strip's height, so that a strip
    # moved off its row's height still counts in its own row
    set strips [lsort -command {apply {{a b} {
        expr {[dict get $a y] < [dict get $b y] ? -1 : [dict get $a y] > [dict get $b y]}
    }}} $strips]
    set rows {}
    set row {}
    foreach strip $strips {
        if {[llength $row]} {
            set previous [lindex $row end]
            set half_height [expr {([dict get $previous y2] - [dict get $previous y1]) / 2.0}]
            if {[dict get $strip y] - [dict get $previous y] > $half_height} {
                lappend rows $row
                set row {}
            }
        }
        lappend row $strip
    }
    if {[llength $row]} {
        lappend rows $row
    }
    if {[llength $rows] != $rows_expected} {
        fail "$cell has [llength $rows] rows of strips, the sizing asks for $rows_expected"
    }

    # end dummies

    set number 0
    foreach row $rows {
        incr number
        set row [lsort -command {apply {{a b} {
            expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}
        }}} $row]
        set last [expr {[llength $row] - 1}]
        if {$last + 1 <= $row_dummies} {
            fail "row $number of $cell has only [llength $row] strips"
        }
        for {set index 0} {$index <= $last} {incr index} {
            set strip [lindex $row $index]
            set end [expr {$index < $end_dummies || $index > $last - $end_dummies}]
            set dummy [expr {[dict get $strip resistor] eq "dummy"}]
            set side [expr {$index < $end_dummies ? "left" : "right"}]
            if {$end && !$dummy} {
                fail "row $number of $cell ends in [dict get $strip name] on the $side, where an end dummy belongs"
            }
            if {$dummy && !$end} {
                fail "[dict get $strip name] stands inside row $number of $cell, away from the row's ends"
            }
            if {!$end} {
                continue
            }
            set inner [lindex $row [expr {$side eq "left" ? $index + 1 : $index - 1}]]
            set step [expr {abs([dict get $strip x] - [dict get $inner x])}]
            set rise [expr {[dict get $strip y] - [dict get $inner y]}]
            if {abs($step - $pitch) > 1e-6 || abs($rise) > 1e-6} {
                fail [format "%s stands %s um across and %s um up from %s, where one strip pitch of %s um across belongs" \
                    [dict get $strip name] [microns $step] [microns $rise] [dict get $inner name] [microns $pitch]]
            }
        }
    }

    # centroids against the centre of the strip field

    set field_x1 Inf
    set field_y1 Inf
    set field_x2 -Inf
    set field_y2 -Inf
    foreach strip $strips {
        set field_x1 [expr {min($field_x1, [dict get $strip x])}]
        set field_x2 [expr {max($field_x2, [dict get $strip x])}]
        set field_y1 [expr {min($field_y1, [dict get $strip y])}]
        set field_y2 [expr {max($field_y2, [dict get $strip y])}]
    }
    set centre_x [expr {($field_x1 + $field_x2) / 2.0}]
    set centre_y [expr {($field_y1 + $field_y2) / 2.0}]

    # a pair of odd counts beside the centre strip lands right on its bound, so the bound holds with float rounding
    set outside {}
    foreach resistor $resistors {
        set sum_x 0.0
        set sum_y 0.0
        foreach strip $strips {
            if {[dict get $strip resistor] eq $resistor} {
                set sum_x [expr {$sum_x + [dict get $strip x]}]
                set sum_y [expr {$sum_y + [dict get $strip y]}]
            }
        }
        set count [dict get $expected $resistor]
        set dx [expr {$sum_x / $count - $centre_x}]
        set dy [expr {$sum_y / $count - $centre_y}]
        set offset [expr {hypot($dx, $dy)}]
        set bound [expr {$pitch / $count}]
        set name [dict get $names $resistor]
        puts "centroid: $name of $count strips lies [microns $dx] um, [microns $dy] um from the centre,\
            [microns $offset] um against a bound of [microns $bound] um"
        if {$offset > $bound + 1e-6} {
            lappend outside "$name lies [microns $offset] um off, past [microns $bound] um"
        }
    }
    if {[llength $outside]} {
        fail "centroids off the centre of $cell: [join $outside {, }]"
    }

    puts "PASS resistor_array: R2a, R2b, R3 and R4 of $cell share the centre and all [llength $rows] rows end in dummies"
}

# magic ends a batch script with status 0 after a tcl error, so every error becomes a failure here
if {[catch main message]} {
    fail "check stopped: $message"
}
exit 0
