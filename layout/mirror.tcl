set cell eldref_mirror
set generator $cell
source [file join [file dirname [info script]] common.tcl]

# sizing

foreach name {MA MB M4 MCA MCB MC4 ML MCL MPCG MNB MNCG} {
    if {[catch {dict get $sizing devices $name} size] || [llength $size] != 2} {
        fail "$sizing_file: devices.$name is missing or not a pair of W and L"
    }
    foreach value $size {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$sizing_file: devices.$name is $size, W and L must be positive numbers"
        }
    }
    set device_size($name) $size
}
foreach group {{MA MB M4} {MCA MCB MC4}} {
    foreach name [lrange $group 1 end] {
        if {$device_size($name) ne $device_size([lindex $group 0])} {
            fail "$sizing_file: [join $group {, }] must have one size, $name is $device_size($name)"
        }
    }
}

# rules and wiring, um

set contact_space 0.29
set endcap 0.13
set finger_limit 24.0
set island_space 1.0
set strap_gap 0.4
set strap_height 0.45
set dummy_drop 0.8
set track_start 0.6
set track_pitch 1.0
set track_width 0.5
set column_margin 1.5
set column_pitch 1.0
set column_width 0.5
set via_size 0.3
set ring_width 0.6
set ring_inset 0.13
set ring_space 1.0
set well_overlap 0.3
set well_gap 1.5
set row_space [expr {2 * $ring_space + $ring_width}]
set pin_reach 1.0

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc on_grid {value} {
    expr {abs($value * 200.0 - round($value * 200.0)) < 1e-6}
}

# fewest fingers, in steps of step, that keep each finger within limit um and on the 5 nm grid
proc fingers {name step limit} {
    global device_size sizing_file
    set width [lindex $device_size($name) 0]
    for {set count $step} {$count <= 64 * $step} {incr count $step} {
        set finger [expr {double($width) / $count}]
        if {$finger <= $limit + 1e-9 && [on_grid $finger]} {
            return [list $count $finger]
        }
    }
    fail "$sizing_file: $name of $width um splits into no multiple of $step fingers of at most $limit um on the 5 nm grid"
}

# finger plan

set legs {MA MB M4}
set cascodes {MCA MCB MC4}
dict set drain_of MA DA
dict set drain_of MB DB
dict set drain_of M4 D4
dict set drain_of MCA VA
dict set drain_of MCB VB
dict set drain_of MC4 VREF
dict set source_of MCA DA
dict set source_of MCB DB
dict set source_of MC4 D4

# Each row holds every leg in pairs of fingers on a shared drain, in an order that reads
# the same from both ends, so that each leg's centroid sits on the bank's centre.
lassign [fingers MA 8 $finger_limit] leg_fingers leg_width
set leg_repeats [expr {$leg_fingers / 8}]
lassign [fingers MCA 4 $finger_limit] cascode_fingers cascode_width
set cascode_repeats [expr {$cascode_fingers / 4}]
lassign [fingers ML 2 $leg_width] bias_fingers bias_width
lassign [fingers MCL 2 $cascode_width] bias_cascode_fingers bias_cascode_width
lassign [fingers MPCG 1 $cascode_width] diode_fingers diode_width
lassign [fingers MNB 2 $finger_limit] sink_fingers sink_width
lassign [fingers MNCG 2 $finger_limit] cascode_sink_fingers cascode_sink_width

proc palindrome {half repeats} {
    set order {}
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        set order [concat $order $half [lreverse $half]]
    }
    return $order
}

set row_orders [list [palindrome $legs $leg_repeats] [palindrome [lreverse $legs] $leg_repeats]]
set cascode_order [palindrome $cascodes $cascode_repeats]

# islands

# An island is one diffusion: its width, gate length, the net of each contact strip in turn
# and the device of each gate between them. A dummy gate is tied to VDD from below.
proc island {kind width length nets devices} {
    dict create kind $kind width $width length $length nets $nets devices $devices
}

proc alternating {device count first second} {
    set nets [list $first]
    set devices {}
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend devices $device
        lappend nets [expr {$finger % 2 ? $first : $second}]
    }
    return [list $nets $devices]
}

proc leg_island {order} {
    global leg_width drain_of device_size
    set nets {VDD VDD}
    set devices {dummy}
    foreach leg $order {
        lappend devices $leg $leg
        lappend nets [dict get $drain_of $leg] VDD
    }
    lappend devices dummy
    lappend nets VDD
    island p $leg_width [lindex $device_size(MA) 1] $nets $devices
}

proc dummy_island {width length} {
    island p $width $length {VDD VDD} dummy
}

set mirror_length [lindex $device_size(MA) 1]
set cascode_length [lindex $device_size(MCA) 1]
set rows {}
foreach order $row_orders {
    lassign [alternating ML [expr {$bias_fingers / 2}] VDD DL] nets devices
    lappend rows [dict create gate MG islands [list \
        [leg_island $order] \
        [island p $bias_width [lindex $device_size(ML) 1] $nets $devices]]]
}

set cascode_islands [list [dummy_island $cascode_width $cascode_length]]
foreach device $cascode_order {
    lappend cascode_islands [island p $cascode_width $cascode_length \
        [list [dict get $source_of $device] [dict get $drain_of $device] [dict get $source_of $device]] \
        [list $device $device]]
}
lappend cascode_islands [dummy_island $cascode_width $cascode_length]
lassign [alternating MCL $bias_cascode_fingers DL NB] nets devices
lappend cascode_islands [island p $bias_cascode_width [lindex $device_size(MCL) 1] $nets $devices]
lassign [alternating MPCG $diode_fingers VDD CG] nets devices
lappend cascode_islands [island p $diode_width [lindex $device_size(MPCG) 1] $nets $devices]
lappend rows [dict create gate CG islands $cascode_islands]

lassign [alternating MNB $sink_fingers VSS NB] nets devices
set sink_islands [list [island n $sink_width [lindex $device_size(MNB) 1] $nets $devices]]
lassign [alternating MNCG $cascode_sink_fingers VSS CG] nets devices
lappend sink_islands [island n $cascode_sink_width [lindex $device_size(MNCG) 1] $nets $devices]
set sink_row [dict create gate NB islands $sink_islands]

# horizontal placement

proc row_set {index key value} {
    global rows
    set row [lindex $rows $index]
    dict set row $key $value
    lset rows $index $row
}

proc island_span {island} {
    global contact_space
    set gates [llength [dict get $island devices]]
    expr {($gates + 1) * $contact_space + $gates * [dict get $island length]}
}

proc pack {islands start} {
    global island_space
    set x $start
    set placed {}
    foreach island $islands {
        dict set island x [um $x]
        lappend placed $island
        set x [expr {[dict get $island x] + [island_span $island] + $island_space}]
    }
    return $placed
}

lassign [dict get [lindex $rows 0] islands] first_legs -
set bank_span [island_span $first_legs]
set bank_centre [expr {$bank_span / 2.0}]
for {set index 0} {$index < 2} {incr index} {
    row_set $index islands [pack [dict get [lindex $rows $index] islands] 0]
}
lassign [dict get [lindex $rows 0] islands] - bias_island
set bias_centre [expr {[dict get $bias_island x] + [island_span $bias_island] / 2.0}]

# The cascode pairs spread evenly over the bank and keep its centre, and MCL stands over ML.
set cascode_islands [dict get [lindex $rows 2] islands]
set pairs [llength $cascode_order]
set pair_span [island_span [lindex $cascode_islands 1]]
set pair_pitch [expr {ceil(max($pair_span + $island_space, double($bank_span) / $pairs) * 100.0) / 100.0}]
set placed {}
for {set index 0} {$index < $pairs + 2} {incr index} {
    set island [lindex $cascode_islands $index]
    set centre [expr {$bank_centre + ($index - 1 - ($pairs - 1) / 2.0) * $pair_pitch}]
    if {$index == 0} {
        set centre [expr {$bank_centre - (($pairs - 1) / 2.0) * $pair_pitch - $pair_span / 2.0 \
            - $island_space - [island_span $island] / 2.0}]
    } elseif {$index == $pairs + 1} {
        set centre [expr {$bank_centre + (($pairs - 1) / 2.0) * $pair_pitch + $pair_span / 2.0 \
            + $island_space + [island_span $island] / 2.0}]
    }
    dict set island x [um [expr {$centre - [island_span $island] / 2.0}]]
    lappend placed $island
}
lassign [lrange $cascode_islands end-1 end] bias_cascode diode
set right_dummy [lindex $placed end]
set bias_cascode_x [expr {max($bias_centre - [island_span $bias_cascode] / 2.0,
    [dict get $right_dummy x] + [island_span $right_dummy] + $island_space)}]
dict set bias_cascode x [um $bias_cascode_x]
dict set diode x [um [expr {[dict get $bias_cascode x] + [island_span $bias_cascode] + $island_space}]]
lappend placed $bias_cascode $diode
row_set 2 islands $placed

dict set sink_row islands [pack [dict get $sink_row islands] 0]

proc row_height {row} {
    set height 0
    foreach island [dict get $row islands] {
        set height [expr {max($height, [dict get $island width])}]
    }
    return $height
}

proc row_right {row} {
    set right -1e9
    foreach island [dict get $row islands] {
        set right [expr {max($right, [dict get $island x] + [island_span $island])}]
    }
    return $right
}

# vertical placement

proc row_top {row} {
    global strap_gap strap_height
    expr {[dict get $row y] + [row_height $row] + $strap_gap + $strap_height}
}

dict set sink_row y 0
set sink_ring_y1 [expr {-$dummy_drop - $ring_space - $ring_width}]
set sink_ring_y2 [expr {[row_top $sink_row] + $ring_space + $ring_width}]
set well_y1 [expr {$sink_ring_y2 + $well_gap}]
set well_ring_y1 [expr {$well_y1 + $well_overlap}]
set y [expr {$well_ring_y1 + $ring_width + $ring_space + $dummy_drop}]
for {set index 0} {$index < 3} {incr index} {
    row_set $index y [um $y]
    set y [expr {[row_top [lindex $rows $index]] + $row_space + $dummy_drop}]
}
set well_ring_y2 [expr {[row_top [lindex $rows 2]] + $ring_space + $ring_width}]
set well_y2 [expr {$well_ring_y2 + $well_overlap}]

# tracks

# Nets of the shortest islands take the lowest tracks, so that every track crosses each
# island of its net. The three leg drains share one span and so one length in every row.
proc row_tracks {row} {
    global track_start track_pitch track_width
    set lowest {}
    foreach island [dict get $row islands] {
        foreach net [lsort -unique [dict get $island nets]] {
            if {![dict exists $lowest $net] || [dict get $island width] < [dict get $lowest $net]} {
                dict set lowest $net [dict get $island width]
            }
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $lowest] {list $net [dict get $lowest $net]}]]
    set tracks {}
    set index 0
    foreach entry $order {
        lassign $entry net height
        set y [expr {$track_start + $index * $track_pitch}]
        if {$y + $track_width / 2.0 > $height - 0.2} {
            fail "track $net at [um $y] um does not fit an island of $height um"
        }
        dict set tracks $net [um [expr {[dict get $row y] + $y}]]
        incr index
    }
    return $tracks
}

for {set index 0} {$index < 3} {incr index} {
    row_set $index tracks [row_tracks [lindex $rows $index]]
}
dict set sink_row tracks [row_tracks $sink_row]

# columns

set columns {DA DB D4 DL MG CG NB VA VB VREF}
set pins {MG CG NB VA VB VREF}
proc column_x {net} {
    global columns column_margin column_pitch
    um [expr {-$column_margin - [lsearch $columns $net] * $column_pitch}]
}

set left [expr {[column_x [lindex $columns end]] - $column_width / 2.0}]
set ring_x1 [expr {$left - $ring_space - $ring_width}]
set ring_x2 -1e9
foreach row $rows {
    set ring_x2 [expr {max($ring_x2, [row_right $row] + $ring_space + $ring_width)}]
}
set sink_ring_x2 [expr {[row_right $sink_row] + $ring_space + $ring_width}]

# devices

proc contact_x {island index} {
    global contact_space
    expr {[dict get $island x] + $index * ($contact_space + [dict get $island length]) + $contact_space / 2.0}
}

proc gate_x {island index} {
    global contact_space
    expr {[dict get $island x] + $contact_space + $index * ($contact_space + [dict get $island length])}
}

drc off
units microns noprint
load $cell -silent

set fingers_of {}
proc draw_row {row} {
    global endcap strap_gap strap_height dummy_drop fingers_of
    set y0 [dict get $row y]
    set strap_y [expr {$y0 + [row_height $row] + $strap_gap}]
    set strap_x1 1e9
    set strap_x2 -1e9
    set gates {}
    foreach island [dict get $row islands] {
        set kind [dict get $island kind]
        set width [dict get $island width]
        set length [dict get $island length]
        set nets [dict get $island nets]
        set top [expr {$y0 + $width}]
        rect ${kind}diff [dict get $island x] $y0 [expr {[dict get $island x] + [island_span $island]}] $top

        foreach net $nets index [lsearch -all $nets *] {
            set x [contact_x $island $index]
            rect ${kind}dc [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$top - 0.1}]
            rect locali [expr {$x - 0.085}] [expr {$y0 + 0.02}] [expr {$x + 0.085}] [expr {$top - 0.02}]
        }

        set index 0
        foreach device [dict get $island devices] {
            set x [gate_x $island $index]
            set centre [expr {$x + $length / 2.0}]
            if {$device eq "dummy"} {
                set bottom [expr {$y0 - $dummy_drop}]
                rect poly $x $bottom [expr {$x + $length}] [expr {$top + $endcap}]
                set contact_y [expr {$bottom + 0.1}]
                rect pc [expr {$centre - 0.085}] $contact_y [expr {$centre + 0.085}] [expr {$contact_y + 0.17}]

                # the outer strip carries VDD down to the dummy's poly contact
                set outer [expr {$index == 0 ? 0 : $index + 1}]
                set strip [contact_x $island $outer]
                set reach [expr {$outer == 0 ? $centre + 0.165 : $centre - 0.165}]
                rect locali [expr {$strip - 0.085}] [expr {$bottom + 0.05}] [expr {$strip + 0.085}] [expr {$y0 + 0.1}]
                rect locali [expr {min($strip - 0.085, $reach)}] [expr {$bottom + 0.05}] \
                    [expr {max($strip + 0.085, $reach)}] [expr {$contact_y + 0.22}]
            } else {
                rect poly $x [expr {$y0 - $endcap}] [expr {$x + $length}] [expr {$strap_y + $strap_height}]
                rect pc [expr {$centre - 0.085}] [expr {$strap_y + 0.14}] [expr {$centre + 0.085}] [expr {$strap_y + 0.31}]
                set strap_x1 [expr {min($strap_x1, $x)}]
                set strap_x2 [expr {max($strap_x2, $x + $length)}]
                lappend gates $centre
            }
            dict lappend fingers_of [dict get $row name] [list $device [um $centre] [um [expr {$y0 + $width / 2.0}]]]
            incr index
        }
    }

    # gate strap
    rect {poly locali} $strap_x1 $strap_y $strap_x2 [expr {$strap_y + $strap_height}]
    set gates [lsort -real $gates]
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        square mcon [expr {($a + $b) / 2.0}] [expr {$strap_y + $strap_height / 2.0}] 0.17
    }
    set net [dict get $row gate]
    set x [column_x $net]
    rect metal1 [expr {$x - 0.25}] $strap_y $strap_x2 [expr {$strap_y + $strap_height}]
    square via1 $x [expr {$strap_y + $strap_height / 2.0}] 0.3
    return [list $net [expr {$strap_y + $strap_height / 2.0}]]
}

set column_vias {}
set names {row_1 row_2 cascode}
for {set index 0} {$index < 3} {incr index} {
    row_set $index name [lindex $names $index]
    lassign [draw_row [lindex $rows $index]] net y
    dict lappend column_vias $net $y
}
dict set sink_row name sink
lassign [draw_row $sink_row] net y
dict lappend column_vias $net $y

# track wiring

proc draw_tracks {row ring_left ring_right} {
    global track_width column_vias legs drain_of
    set tracks [dict get $row tracks]
    set leg_nets [lmap leg $legs {dict get $drain_of $leg}]
    set leg_left 1e9
    set leg_right -1e9
    foreach net $leg_nets {
        if {[dict exists $tracks $net]} {
            set leg_left [expr {min($leg_left, [column_x $net] - 0.25)}]
        }
    }
    dict for {net y} $tracks {
        set right -1e9
        foreach island [dict get $row islands] {
            foreach strip [dict get $island nets] index [lsearch -all [dict get $island nets] *] {
                if {$strip eq $net} {
                    set x [contact_x $island $index]
                    square mcon $x $y 0.17
                    set right [expr {max($right, $x + 0.25)}]
                    if {$net in $leg_nets} {
                        set leg_right [expr {max($leg_right, $x + 0.25)}]
                    }
                }
            }
        }
        dict set right_of $net $right
    }
    dict for {net y} $tracks {
        set half [expr {$track_width / 2.0}]
        if {$net in {VDD VSS}} {
            rect metal1 $ring_left [expr {$y - $half}] $ring_right [expr {$y + $half}]
            continue
        }
        set x [column_x $net]
        set x1 [expr {$x - 0.25}]
        set x2 [dict get $right_of $net]
        if {$net in $leg_nets} {
            set x1 $leg_left
            set x2 $leg_right
        }
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        square via1 $x $y 0.3
        dict lappend column_vias $net $y
    }
}

set inner_left [expr {$ring_x1 + $ring_width / 2.0}]
foreach row $rows {
    draw_tracks $row $inner_left [expr {$ring_x2 - $ring_width / 2.0}]
}
draw_tracks $sink_row $inner_left [expr {$sink_ring_x2 - $ring_width / 2.0}]

# rings

proc ring {diffusion contact x1 y1 x2 y2} {
    global ring_width ring_inset
    foreach band [list \
            [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
            [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] \
            [list [expr {$x2 - $ring_width}] $y1 $x2 $y2]] {
        lassign $band bx1 by1 bx2 by2
        rect [list $diffusion locali metal1] $bx1 $by1 $bx2 $by2
        rect [list $contact mcon] [expr {$bx1 + $ring_inset}] [expr {$by1 + $ring_inset}] \
            [expr {$bx2 - $ring_inset}] [expr {$by2 - $ring_inset}]
    }
}

ring nsubdiff nsc $ring_x1 $well_ring_y1 $ring_x2 $well_ring_y2

# Every point of p diffusion must lie within 15 um of an n tap (LU.3), which the ring alone
# does not reach across the rows, so an n-tap band joins the ring's sides between rows.
foreach row [lrange $rows 0 end-1] {
    set y1 [expr {[row_top $row] + $ring_space}]
    set y2 [expr {$y1 + $ring_width}]
    rect {nsubdiff locali metal1} $ring_x1 $y1 $ring_x2 $y2
    rect {nsc mcon} [expr {$ring_x1 + $ring_inset}] [expr {$y1 + $ring_inset}] \
        [expr {$ring_x2 - $ring_inset}] [expr {$y2 - $ring_inset}]
}
rect nwell [expr {$ring_x1 - $well_overlap}] $well_y1 [expr {$ring_x2 + $well_overlap}] $well_y2
ring psubdiff psc $ring_x1 $sink_ring_y1 $sink_ring_x2 $sink_ring_y2

# columns and pins

set pin_top [expr {$well_y2 + $pin_reach}]
dict for {net ys} $column_vias {
    set x [column_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net in $pins} {
        set y2 $pin_top
    }
    rect metal2 [expr {$x - $column_width / 2.0}] $y1 [expr {$x + $column_width / 2.0}] $y2
}

set label_y [expr {$well_ring_y1 + $ring_width / 2.0}]
pin VDD 1 metal1 [expr {$ring_x1 + 0.1}] [expr {$label_y - 0.2}] [expr {$ring_x1 + 0.5}] [expr {$label_y + 0.2}]
set label_y [expr {$sink_ring_y1 + $ring_width / 2.0}]
pin VSS 2 metal1 [expr {$ring_x1 + 0.1}] [expr {$label_y - 0.2}] [expr {$ring_x1 + 0.5}] [expr {$label_y + 0.2}]
set index 3
foreach net $pins {
    set x [column_x $net]
    pin $net $index metal2 [expr {$x - 0.2}] [expr {$pin_top - 0.4}] [expr {$x + 0.2}] $pin_top
    incr index
}

# report

select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
select clear
puts "$cell: [fixed [expr {$cell_x2 - $cell_x1}]] x [fixed [expr {$cell_y2 - $cell_y1}]] um, lower left at ([fixed $cell_x1], [fixed $cell_y1])"
puts "$cell: MA, MB, M4 $leg_fingers fingers of [fixed $leg_width]/$mirror_length, MCA, MCB, MC4 $cascode_fingers of [fixed $cascode_width]/$cascode_length,\
    ML $bias_fingers of [fixed $bias_width], MCL $bias_cascode_fingers of [fixed $bias_cascode_width], MPCG $diode_fingers of [fixed $diode_width],\
    MNB $sink_fingers of [fixed $sink_width], MNCG $cascode_sink_fingers of [fixed $cascode_sink_width]"

# Each leg's centroid must fall on the centre of the mirror rows, which is also the centre of the cascodes.
set centroid_fail {}
set field {}
foreach name {row_1 row_2} {
    set line {}
    foreach finger [dict get $fingers_of $name] {
        lassign $finger device x y
        if {$device in [concat $legs dummy]} {
            lappend line $device
            lappend field $finger
        }
    }
    puts "$cell: $name [join $line { }]"
}
set row_gates [lmap name {row_1 row_2 cascode sink} {format "%s %d" $name [llength [dict get $fingers_of $name]]}]
puts "$cell: gates with dummies by row, [join $row_gates {, }]"
set xs [lmap finger $field {lindex $finger 1}]
set ys [lmap finger $field {lindex $finger 2}]
set centre_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
foreach group [list $legs $cascodes] rows_of [list {row_1 row_2} cascode] {
    foreach device $group {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach name $rows_of {
            foreach finger [dict get $fingers_of $name] {
                if {[lindex $finger 0] eq $device} {
                    set sum_x [expr {$sum_x + [lindex $finger 1]}]
                    set sum_y [expr {$sum_y + [lindex $finger 2]}]
                    incr count
                }
            }
        }
        set x [expr {$sum_x / $count}]
        set y [expr {$sum_y / $count}]
        puts "$cell: $device $count fingers, centroid ([fixed $x], [fixed $y]) um"
        if {abs($x - $centre_x) > 0.003 || ($device in $legs && abs($y - $centre_y) > 0.003)} {
            lappend centroid_fail "$device centroid ([fixed $x], [fixed $y]) is off the centre ([fixed $centre_x], [fixed $centre_y])"
        }
    }
}
if {[llength $centroid_fail]} {
    fail [join $centroid_fail "; "]
}

# views

file mkdir $output/mag $output/gds
cellname filepath $cell $output/mag
save
gds write $output/gds/$cell.gds
quit -noprompt
