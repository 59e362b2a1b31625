set cell eldref_res_array
set generator $cell
source [file join [file dirname [info script]] common.tcl]

# sizing

set device [dict get $sizing resistor device]
set width [dict get $sizing resistor width_um]
set length [dict get $sizing resistor length_um]
set counts [dict get $sizing counts]

set resistors {r2a r2b r3 r4}
set chain_ends {r2a {VA VSS} r2b {VB VSS} r3 {VB E8} r4 {VREF VSS}}
set ports {VA VB E8 VREF VSS}

foreach resistor $resistors {
    set count [dict get $counts $resistor]
    if {![string is integer -strict $count] || $count < 1} {
        fail "counts.$resistor is $count: each resistor needs at least one unit"
    }
}

# poly.9 of the kit, resistor to any other poly
set strip_space 0.48
set pitch [expr {$width + $strip_space}]
set row_space 1.0
set track_pitch 0.5
set track_offset 0.3
set column_pitch 0.7
set margin 0.6
set ring_width 0.41
set ring_space 0.8

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# mirrored sequence

# odd counts leave one unit each for the centre block: the last odd resistor takes the centre strip
# and the others pair off around it in list order, so each pair keeps its common centroid
proc centre_block {counts odd} {
    set block {}
    if {[llength $odd] % 2} {
        set block [lindex $odd end]
        set odd [lrange $odd 0 end-1]
    }
    foreach {first second} $odd {
        set spread [expr {[llength $block] >= 2 && min([dict get $counts $first], [dict get $counts $second]) >= 3}]
        if {!$spread} {
            set block [concat $first $block $second]
            continue
        }

        # a single unit each beside a block of two would stand 1.5 pitches out, past the centroid bound,
        # so the pair takes three strips each and lands half a pitch from the centre, like the first pair
        set block [concat $second $first $first $block $second $second $first]
    }
    return $block
}

proc mirrored_sequence {counts resistors} {
    set odd {}
    foreach name $resistors {
        if {[dict get $counts $name] % 2} {
            lappend odd $name
        }
    }
    set block [centre_block $counts $odd]
    set total 0
    foreach name $resistors {
        set inside [llength [lsearch -all -exact $block $name]]
        set half_count [expr {([dict get $counts $name] - $inside) / 2}]
        dict set half_counts $name $half_count
        incr total $half_count
        dict set placed $name 0
    }

    # each step takes the resistor that lags its even share the most
    set half {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set best_lag 0.0
        foreach name $resistors {
            set lag [expr {double($step) * [dict get $half_counts $name] / $total - [dict get $placed $name]}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend half $best
        dict incr placed $best
    }
    return [concat $half $block [lreverse $half]]
}

set sequence [mirrored_sequence $counts $resistors]
set row_dummies [dict get $counts dummies_per_row]
if {$row_dummies % 2} {
    fail "counts.dummies_per_row is $row_dummies: each row needs the same number of dummies at both ends"
}
set end_dummies [expr {$row_dummies / 2}]
set units [llength $sequence]

# rows

# serpentine rows keep positions i and N-1-i opposite each other only for an odd row count
set rows [dict get $sizing resistor rows]
if {![string is integer -strict $rows] || $rows < 1 || $rows % 2 == 0} {
    fail "resistor.rows is $rows: the array needs an odd number of rows"
}
set lengths [lrepeat $rows [expr {$units / $rows}]]
set extra [expr {$units % $rows}]
set middle [expr {$rows / 2}]
if {$extra % 2} {
    lset lengths $middle [expr {[lindex $lengths $middle] + 1}]
    incr extra -1
}
for {set row 0} {$row < $extra / 2} {incr row} {
    set other [expr {$rows - 1 - $row}]
    lset lengths $row [expr {[lindex $lengths $row] + 1}]
    lset lengths $other [expr {[lindex $lengths $other] + 1}]
}

# unit strip

load $cell
drc off
units microns noprint
place_box 0 0 0 0
magic::gencell sky130::$device probe w $width l $length guard 0
set strip_cell [instance list celldef probe]
select cell probe
delete
load $strip_cell
place_box -100 0 100 100
select area metal1
lassign [select bbox] pad_x1 pad_y1 pad_x2 pad_y2
place_box -100 -100 100 100
select area xpc
set strip_height [expr {[lindex [select bbox] 3] - [lindex [select bbox] 1]}]
select clear
load $cell
set pad_half [expr {($pad_x2 - $pad_x1) / 2.0}]
set row_pitch [expr {$strip_height + $row_space}]

# strip positions

# odd rows run right to left, so that position i and N-1-i face each other through the centre
proc strip_origin {row offset} {
    global pitch row_pitch rows lengths
    set row_length [lindex $lengths $row]
    set column [expr {$row % 2 ? $row_length - 1 - $offset : $offset}]
    set x [expr {($column - ($row_length - 1) / 2.0) * $pitch}]
    set y [expr {($row - ($rows - 1) / 2.0) * $row_pitch}]
    return [list [um $x] [um $y]]
}

set strips {}
set slot 0
for {set row 0} {$row < $rows} {incr row} {
    set row_length [lindex $lengths $row]
    for {set dummy 1} {$dummy <= $end_dummies} {incr dummy} {
        foreach offset [list [expr {-$dummy}] [expr {$row_length - 1 + $dummy}]] {
            lassign [strip_origin $row $offset] x y
            lappend strips [dict create resistor dummy row $row offset $offset x $x y $y]
        }
    }
    for {set offset 0} {$offset < $row_length} {incr offset} {
        lassign [strip_origin $row $offset] x y
        lappend strips [dict create resistor [lindex $sequence $slot] row $row offset $offset x $x y $y]
        incr slot
    }
}

set named {}
set placed {}
foreach strip $strips {
    set resistor [dict get $strip resistor]
    dict incr named $resistor
    set name ${resistor}_[dict get $named $resistor]
    dict set strip name $name
    set x [dict get $strip x]
    set y [dict get $strip y]
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $strip_height / 2.0}]
    place_box $x1 $y1 $x1 $y1
    magic::gencell sky130::$device $name w $width l $length guard 0
    lappend placed $strip
}
set strips $placed

# array bounds

set core_x1 1e9
set core_x2 -1e9
foreach strip $strips {
    set core_x1 [expr {min($core_x1, [dict get $strip x] - $width / 2.0)}]
    set core_x2 [expr {max($core_x2, [dict get $strip x] + $width / 2.0)}]
}
set core_y1 [expr {-$rows * $row_pitch / 2.0 + $row_space / 2.0}]
set core_y2 [expr {-$core_y1}]

# tracks and margin columns

proc track_y {row side resistor} {
    global row_pitch rows resistors pad_y1 track_offset track_pitch
    set y [expr {($row - ($rows - 1) / 2.0) * $row_pitch}]
    set depth [expr {$pad_y1 + $track_offset + [lsearch $resistors $resistor] * $track_pitch}]
    return [um [expr {$side eq "top" ? $y + $depth : $y - $depth}]]
}

set left_columns [concat [lmap name $resistors {list turn $name}] {{port VA} {port VB} {port VREF}}]
set right_columns [concat [lmap name $resistors {list turn $name}] {{port E8}}]
proc column_x {side key} {
    global left_columns right_columns core_x1 core_x2 margin column_pitch
    if {$side eq "left"} {
        return [um [expr {$core_x1 - $margin - [lsearch $left_columns $key] * $column_pitch}]]
    }
    return [um [expr {$core_x2 + $margin + [lsearch $right_columns $key] * $column_pitch}]]
}

set ring_x1 [expr {[column_x left [lindex $left_columns end]] - $ring_space - $ring_width}]
set ring_x2 [expr {[column_x right [lindex $right_columns end]] + $ring_space + $ring_width}]
set ring_y1 [expr {$core_y1 - $ring_space - $ring_width}]
set ring_y2 [expr {$core_y2 + $ring_space + $ring_width}]

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.14}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.14}]
}

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc column_via {x y} {
    via via2 $x $y 0.28
}

# series wiring

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# every series connection of a strip is drawn here, a via on its pad and its track to the partner strip or margin column
proc link {strip side x} {
    set y [track_y [dict get $strip row] $side [dict get $strip resistor]]
    via via1 [dict get $strip x] $y 0.26
    track $y [dict get $strip x] $x
    return $y
}

set ends {}
foreach resistor $resistors {
    for {set row 0} {$row < $rows} {incr row} {
        set start [expr {$row % 2 ? "right" : "left"}]
        set finish [expr {$row % 2 ? "left" : "right"}]
        set start_x [column_x $start [list turn $resistor]]
        set finish_x [column_x $finish [list turn $resistor]]
        set chain {}
        foreach strip $strips {
            if {[dict get $strip resistor] eq $resistor && [dict get $strip row] == $row} {
                lappend chain $strip
            }
        }

        # a row without this resistor carries its chain straight across
        if {[llength $chain] == 0} {
            set y [track_y $row bottom $resistor]
            track $y $start_x $finish_x
            dict set ends $resistor $row [list $start $y $finish $y]
            continue
        }

        set side bottom
        set entry_y [link [lindex $chain 0] $side $start_x]
        foreach previous [lrange $chain 0 end-1] next [lrange $chain 1 end] {
            set side [opposite $side]
            link $previous $side [dict get $next x]
            link $next $side [dict get $previous x]
        }
        set exit_y [link [lindex $chain end] [opposite $side] $finish_x]
        dict set ends $resistor $row [list $start $entry_y $finish $exit_y]
    }
}

# row turns

foreach resistor $resistors {
    for {set row 1} {$row < $rows} {incr row} {
        lassign [dict get $ends $resistor [expr {$row - 1}]] - - side y1
        lassign [dict get $ends $resistor $row] - y2
        set x [column_x $side [list turn $resistor]]
        column $x $y1 $y2
        column_via $x $y1
        column_via $x $y2
    }
}

# chain ends and ports

proc tie_vss {side x y} {
    global ring_x1 ring_x2 ring_width
    set ring_x [expr {$side eq "left" ? $ring_x1 + $ring_width / 2.0 : $ring_x2 - $ring_width / 2.0}]
    track $y $x $ring_x
    via via1 $ring_x $y 0.26
}

set port_rows {}
foreach resistor $resistors {
    lassign [dict get $chain_ends $resistor] first last
    lassign [dict get $ends $resistor 0] side y
    set x [column_x $side [list turn $resistor]]
    dict lappend port_rows $first [list $side $x $y]
    lassign [dict get $ends $resistor [expr {$rows - 1}]] - - side y
    set x [column_x $side [list turn $resistor]]
    dict lappend port_rows $last [list $side $x $y]
}

foreach net [dict keys $port_rows] {
    foreach end [dict get $port_rows $net] {
        lassign $end side x y
        if {$net eq "VSS"} {
            tie_vss $side $x $y
            continue
        }
        set port_x [column_x $side [list port $net]]
        track $y $x $port_x
        column_via $port_x $y
    }
    if {$net ne "VSS"} {
        column $port_x [expr {$ring_y1 + 0.2}] [expr {$ring_y2 - 0.2}]
        dict set labels $net [list $port_x $side metal3]
    }
}

# dummies

foreach strip $strips {
    if {[dict get $strip resistor] ne "dummy"} continue
    set x [dict get $strip x]
    set y [dict get $strip y]
    rect metal1 [expr {$x - $pad_half}] [expr {$y - $pad_y2}] [expr {$x + $pad_half}] [expr {$y + $pad_y2}]
    set ring_x [expr {$x < 0 ? $ring_x1 : $ring_x2}]
    rect metal1 $x [expr {$y - 0.25}] $ring_x [expr {$y + 0.25}]
}

# substrate ring

proc ring_band {x1 y1 x2 y2} {
    global ring_width
    set inset [expr {($ring_width - 0.17) / 2.0}]
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
ring_band $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
ring_band $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
ring_band $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
ring_band [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2

# port labels

foreach net $ports {
    if {$net eq "VSS"} {
        set x [expr {($ring_x1 + $ring_x2) / 2.0}]
        set y [expr {$ring_y1 + $ring_width / 2.0}]
        set layer metal1
    } else {
        lassign [dict get $labels $net] x - layer
        set y [expr {$ring_y1 + 1.0}]
    }
    place_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# report

select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
select clear
set row_text [join $lengths " + "]
puts "$cell: $rows rows of $row_text units, [expr {$rows * $row_dummies}] end dummies, strip pitch [fixed $pitch] um, row pitch [fixed $row_pitch] um"
puts "$cell: size [fixed [expr {$cell_x2 - $cell_x1}]] x [fixed [expr {$cell_y2 - $cell_y1}]] um"
puts "$cell: sequence [join [lmap name $sequence {string index $name end}] {}]"

# centroids

set centres {}
set field_x1 1e9
set field_y1 1e9
set field_x2 -1e9
set field_y2 -1e9
foreach strip $strips {
    select cell [dict get $strip name]
    lassign [box values] x1 y1 x2 y2
    dict lappend centres [dict get $strip resistor] [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set field_x1 [expr {min($field_x1, $x1)}]
    set field_y1 [expr {min($field_y1, $y1)}]
    set field_x2 [expr {max($field_x2, $x2)}]
    set field_y2 [expr {max($field_y2, $y2)}]
}
select clear
set centre_x [expr {($field_x1 + $field_x2) / 2.0}]
set centre_y [expr {($field_y1 + $field_y2) / 2.0}]

# a pair beside the centre strip lands right on its bound, so the comparison allows for float rounding
set outside {}
foreach resistor [concat $resistors dummy] {
    if {![dict exists $centres $resistor]} continue
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach centre [dict get $centres $resistor] {
        lassign $centre x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    set x [expr {$sum_x / $count}]
    set y [expr {$sum_y / $count}]
    set line "$cell: $resistor $count units, centroid ([fixed $x], [fixed $y]) um"
    if {$resistor eq "dummy"} {
        puts $line
        continue
    }
    set offset [expr {hypot($x - $centre_x, $y - $centre_y)}]
    set bound [expr {$pitch / $count}]
    puts [format "%s, offset %.4f um, bound %.4f um" $line $offset $bound]
    if {$offset > $bound + 1e-9} {
        lappend outside [format "%s centroid lies %.4f um from the array centre, past its bound of %.4f um" \
            $resistor $offset $bound]
    }
}
if {[llength $outside]} {
    fail [join $outside "; "]
}

# views

file mkdir $output/mag $output/gds
cellname filepath $strip_cell $output/mag
cellname filepath $cell $output/mag
writeall force $strip_cell $cell
gds write $output/gds/$cell.gds
quit -noprompt
