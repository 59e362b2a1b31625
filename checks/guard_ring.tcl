package require yaml
source [file join [file dirname [info script]] common.tcl]

proc fail {message} {
    puts "FAIL guard_ring: $message"
    exit 1
}

# magic writes coordinates in lambda, or in lambda * n / d after a "magscale n d" line
proc read_rects {path layer per_lambda} {
    set channel [open $path r]
    set section ""
    set scale $per_lambda
    set rects {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            set scale [expr {$per_lambda * $numerator / double($denominator)}]
        }
        if {[regexp {^<< ([a-z0-9_]+) >>$} $line -> section]} {
            continue
        }
        if {$section eq $layer && [lindex $line 0] eq "rect"} {
            set rect {}
            foreach value [lrange $line 1 4] {
                lappend rect [expr {round($value * $scale)}]
            }
            lappend rects $rect
        }
    }
    close $channel
    return $rects
}

proc inside {x y rect} {
    lassign $rect x1 y1 x2 y2
    expr {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2}
}

proc main {} {
    # layout and expected units

    set layout [setting ELDREF_LAYOUT build/eldref_bgr/mag/eldref_pnp_array.mag]
    set sizing [setting ELDREF_SIZING views/eldref_bgr.sizing.yaml]
    foreach path [list $layout $sizing] {
        if {![file readable $path]} {
            fail "$path: no such file"
        }
    }
    if {[catch {yaml::yaml2dict -file $sizing} spec]} {
        fail "$sizing: not readable as YAML"
    }
    set expected 0
    foreach key {q1_units q8_units reference_units dummy_units} {
        if {[catch {dict get $spec pnp $key} count] || ![string is integer -strict $count]} {
            fail "$sizing: pnp.$key is missing or not an integer"
        }
        incr expected $count
    }
    set q8_expected [dict get $spec pnp q8_units]
    check_format $layout

    set cell [file rootname [file tail $layout]]
    drc off
    snap internal
    load [file rootname $layout]
    select top cell

    # units by instance name

    set units {}
    set q1 {}
    set q8 {}
    foreach instance [instance list children] {
        if {![regexp {^(Q1|Q8_[0-9]+|QREF|QD_[0-9]+)$} $instance]} {
            continue
        }
        select cell $instance
        set bbox [box values]
        dict set units $instance $bbox
        lassign $bbox x1 y1 x2 y2
        set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$instance eq "Q1"} {
            set q1 $centre
        } elseif {[string match Q8_* $instance]} {
            lappend q8 $centre
        }
    }
    if {[dict size $units] != $expected} {
        fail "$cell holds [dict size $units] PNP units, the sizing asks for $expected"
    }
    if {$q1 eq "" || [llength $q8] != $q8_expected} {
        fail "$cell needs Q1 and $q8_expected units Q8_*, found [llength $q8] Q8 units"
    }

    # common centroid of Q1 and Q8

    set sum_x 0.0
    set sum_y 0.0
    foreach centre $q8 {
        set sum_x [expr {$sum_x + [lindex $centre 0]}]
        set sum_y [expr {$sum_y + [lindex $centre 1]}]
    }
    set dx [expr {$sum_x / [llength $q8] - [lindex $q1 0]}]
    set dy [expr {$sum_y / [llength $q8] - [lindex $q1 1]}]
    box values 0 0 2 2
    units microns
    set grid [expr {[lindex [box values] 2] / 2.0}]
    units lambda
    set per_lambda [expr {2.0 / [lindex [box values] 2]}]
    units internal
    puts [format "centroid: Q8 lies %.4f um, %.4f um from Q1" [expr {$dx * $grid}] [expr {$dy * $grid}]]
    if {abs($dx) > 1.0 || abs($dy) > 1.0} {
        fail "centroids of Q1 and Q8 differ by more than one grid step"
    }

    # the top cell's own p-tap

    # subcells are left unexpanded so that the selection holds the top cell's paint alone;
    # each kit PNP cell carries its own collector ring, which must not count as the guard ring
    select top cell
    lassign [box values] top_x1 top_y1 top_x2 top_y2
    set margin 20
    box values [expr {$top_x1 - $margin}] [expr {$top_y1 - $margin}] \
        [expr {$top_x2 + $margin}] [expr {$top_y2 + $margin}]
    unexpand
    select clear
    select area psubdiff,psubdiffcont
    set work [file join [setting ELDREF_WORK build/check] guard_ring_[pid]]
    file mkdir [file dirname $work]
    select save $work
    set ring [concat [read_rects $work.mag psubdiff $per_lambda] \
        [read_rects $work.mag psubdiffcont $per_lambda]]
    file delete $work.mag
    if {[llength $ring] == 0} {
        fail "guard ring missing: $cell has no p-tap of its own"
    }

    # flood from outside the cell over everything that is not top-cell p-tap,
    # on a grid cut at every edge of the p-tap and of the units
    set frame [list [expr {$top_x1 - $margin}] [expr {$top_y1 - $margin}] \
        [expr {$top_x2 + $margin}] [expr {$top_y2 + $margin}]]
    set xs {}
    set ys {}
    foreach rect [concat $ring [dict values $units] [list $frame]] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set blocked($i,$j) 0
            foreach rect $ring {
                if {[inside $x $y $rect]} {
                    set blocked($i,$j) 1
                    break
                }
            }
        }
    }
    set queue [list [list 0 0]]
    set reached(0,0) 1
    while {[llength $queue] > 0} {
        set queue [lassign $queue here]
        lassign $here i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[info exists reached($ni,$nj)] || $blocked($ni,$nj)} {
                continue
            }
            set reached($ni,$nj) 1
            lappend queue [list $ni $nj]
        }
    }
    dict for {instance bbox} $units {
        lassign $bbox x1 y1 x2 y2
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            if {$x < $x1 || $x > $x2} {
                continue
            }
            for {set j 0} {$j < $rows} {incr j} {
                set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                if {$y > $y1 && $y < $y2 && [info exists reached($i,$j)]} {
                    fail "guard ring open: $instance can be reached from outside $cell"
                }
            }
        }
    }

    puts "PASS guard_ring: one p-tap ring of $cell encloses all [dict size $units] PNP units"
}

# magic ends a batch script with status 0 after a tcl error, so every error becomes a failure here
if {[catch main message]} {
    fail "check stopped: $message"
}
exit 0
