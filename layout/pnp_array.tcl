set generator pnp_array
source [file join [file dirname [info script]] common.tcl]

set cell eldref_pnp_array
set device sky130_fd_pr__pnp_05v5_W3p40L3p40

# ring and wiring, um

# The kit cell's p implant covers its whole outline and the ring's reaches 0.125 um past
# the tap, so the ring stands 0.6 um off the units to keep the implants 0.38 um apart (psdm.1).
set ring_gap 0.6
set ring_width 0.6
set ring_contact_inset 0.13
set bridge_width 0.6
set bridge_overlap 0.2
set stub_width 0.5
set strap_width 1.0
set exit_width 0.5
set via_size 0.3

# sizing

foreach key {n q1_units q8_units reference_units dummy_units} {
    if {[catch {dict get $sizing pnp $key} value] || ![string is integer -strict $value]} {
        fail "$sizing_file: pnp.$key is missing or not an integer"
    }
    set $key $value
}
if {[catch {dict get $sizing pnp pitch_um} pitch_um] || ![string is double -strict $pitch_um]} {
    fail "$sizing_file: pnp.pitch_um is missing or not a number"
}
if {[dict get $sizing pnp device] ne $device} {
    fail "$sizing_file names [dict get $sizing pnp device], this generator places $device"
}

# arrangement

set side 5
set middle [expr {$side / 2}]
set total [expr {$q1_units + $q8_units + $reference_units + $dummy_units}]
if {$total != $side * $side} {
    fail "pnp counts add up to $total units, the array holds [expr {$side * $side}]"
}
if {$q1_units != 1 || $q8_units < 1 || $q8_units > 8 || $reference_units != 1} {
    fail "pnp counts $q1_units, $q8_units, $reference_units and $dummy_units do not fit one Q1\
        in the middle, one to eight Q8 in the ring of eight around it, and one QREF on the rim"
}
if {$n != $q8_units} {
    fail "pnp.n is $n and pnp.q8_units is $q8_units, the ratio is set by the Q8 units alone"
}
set reference_site [list $middle 0]

set units {}
set inner_dummies {}
set q8_index 0
set dummy_index 0
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set distance [expr {max(abs($column - $middle), abs($row - $middle))}]
        if {$distance == 0} {
            set name Q1
        } elseif {$distance == 1 && $q8_index < $q8_units} {
            set name Q8_$q8_index
            incr q8_index
        } elseif {[list $column $row] eq $reference_site} {
            set name QREF
        } else {
            set name QD_$dummy_index
            incr dummy_index
            if {$distance == 1} {
                dict set inner_dummies $name 1
            }
        }
        lappend units $name $column $row
        dict set site_of $name [list $column $row]
        dict set name_at $column,$row $name
    }
}

# kit unit

# One unit is placed and removed again to learn the kit cell's name and measure it.
# The cell is symmetric about its middle, so one edge of each part is enough.
drc off
units microns
load $cell -silent
box values 0um 0um 0um 0um
set defaults [sky130::${device}_defaults]
set probe [magic::gencell_create sky130::$device "" $defaults]
set kit_cell [instance list celldef $probe]
select cell $probe
delete
load $kit_cell -silent
select top cell
lassign [box values] - - unit_size
foreach {layer part} {metal1 pad psubdiff collector nsubdiff base} {
    select clear
    select area $layer
    set edge($part) [lindex [select bbox] 0]
}
select clear
load $cell -silent
set unit_middle [expr {$unit_size / 2.0}]

# The wiring relies on the collector taps of neighbours merging, which they do at the kit's
# own step. Any pitch between that and the tap spacing leaves a gap that fails diff/tap.3.
set kit_step [dict get $defaults xstep]
if {abs($pitch_um - $kit_step) > 0.001} {
    fail "pnp.pitch_um is $pitch_um um, the units must sit at the kit's step of $kit_step um,\
        where the collector taps of neighbours merge"
}
set pitch $pitch_um

set offset [expr {$ring_gap + $ring_width}]
set size [expr {($side - 1) * $pitch + $unit_size + 2 * $offset}]

proc origin {name} {
    global site_of offset pitch
    lassign [dict get $site_of $name] column row
    list [expr {$offset + $column * $pitch}] [expr {$offset + $row * $pitch}]
}

# units

foreach {name column row} $units {
    lassign [origin $name] x y
    place_box $x $y $x $y
    set instance [magic::gencell_create sky130::$device "" $defaults]
    select cell $instance
    identify $name
    select clear
}

# guard ring

set far [expr {$size - $ring_width}]
set ring_sides [list \
    [list 0 0 $size $ring_width] \
    [list 0 $far $size $size] \
    [list 0 0 $ring_width $size] \
    [list $far 0 $size $size]]
foreach ring_side $ring_sides {
    lassign $ring_side x1 y1 x2 y2
    rect {psubdiff locali metal1} $x1 $y1 $x2 $y2
    set inset $ring_contact_inset
    rect {psc mcon} [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# base to collector

set band_low [expr {$unit_middle - $bridge_width / 2}]
set band_high [expr {$unit_middle + $bridge_width / 2}]
set bridge_end [expr {$edge(base) + $bridge_overlap}]
foreach {name column row} $units {
    lassign [origin $name] x y
    rect locali [expr {$x + $edge(collector)}] [expr {$y + $band_low}] \
        [expr {$x + $bridge_end}] [expr {$y + $band_high}]
    rect locali [expr {$x + $unit_size - $bridge_end}] [expr {$y + $band_low}] \
        [expr {$x + $unit_size - $edge(collector)}] [expr {$y + $band_high}]
}

# rim to ring

proc outward {column row} {
    global side
    set directions {}
    if {$column == 0} {lappend directions left}
    if {$column == $side - 1} {lappend directions right}
    if {$row == 0} {lappend directions bottom}
    if {$row == $side - 1} {lappend directions top}
    return $directions
}

# a strip on the unit's middle line from the ring's middle to depth um inside the unit
proc to_ring {name direction depth width} {
    global unit_size unit_middle size ring_width
    lassign [origin $name] x y
    set ring_low [expr {$ring_width / 2}]
    set ring_high [expr {$size - $ring_width / 2}]
    set low [expr {$unit_middle - $width / 2}]
    set high [expr {$unit_middle + $width / 2}]
    set inner [expr {$unit_size - $depth}]
    switch -- $direction {
        left {list $ring_low [expr {$y + $low}] [expr {$x + $depth}] [expr {$y + $high}]}
        right {list [expr {$x + $inner}] [expr {$y + $low}] $ring_high [expr {$y + $high}]}
        bottom {list [expr {$x + $low}] $ring_low [expr {$x + $high}] [expr {$y + $depth}]}
        top {list [expr {$x + $low}] [expr {$y + $inner}] [expr {$x + $high}] $ring_high}
    }
}

# Dummy emitters reach VSS through a metal1 stub into the ring's metal1.
foreach {name column row} $units {
    set directions [outward $column $row]
    foreach direction $directions {
        rect locali {*}[to_ring $name $direction $bridge_end $bridge_width]
    }
    if {[string match QD_* $name] && [llength $directions] > 0} {
        rect metal1 {*}[to_ring $name [lindex $directions 0] \
            [expr {$edge(pad) + $stub_width}] $stub_width]
    }
}

# E8 straps

set strap_low [expr {$unit_middle - $strap_width / 2}]
set strap_high [expr {$unit_middle + $strap_width / 2}]
set strap_start [expr {$unit_size - $edge(pad) - $strap_width}]
set strap_end [expr {$pitch + $edge(pad) + $strap_width}]

# a metal1 strap from the emitter pad of a unit to that of its right or upper neighbour
proc strap {name direction} {
    global strap_low strap_high strap_start strap_end
    lassign [origin $name] x y
    if {$direction eq "right"} {
        rect metal1 [expr {$x + $strap_start}] [expr {$y + $strap_low}] \
            [expr {$x + $strap_end}] [expr {$y + $strap_high}]
    } else {
        rect metal1 [expr {$x + $strap_low}] [expr {$y + $strap_start}] \
            [expr {$x + $strap_high}] [expr {$y + $strap_end}]
    }
}

proc neighbours {column row} {
    global name_at
    set found {}
    foreach {direction site} [list right [expr {$column + 1}],$row above $column,[expr {$row + 1}]] {
        if {[dict exists $name_at $site]} {
            lappend found $direction [dict get $name_at $site]
        }
    }
    return $found
}

foreach {name column row} $units {
    if {![string match Q8_* $name]} {
        continue
    }
    foreach {direction neighbour} [neighbours $column $row] {
        if {[string match Q8_* $neighbour]} {
            strap $name $direction
        }
    }
}

# ring dummies

# Dummies on the ring of eight, left there by fewer than eight Q8 units, have no side on the
# guard ring. Their emitters reach VSS through straps to neighbouring dummies, which end at a rim dummy.
foreach {name column row} $units {
    if {![string match QD_* $name]} {
        continue
    }
    foreach {direction neighbour} [neighbours $column $row] {
        if {[string match QD_* $neighbour] &&
                ([dict exists $inner_dummies $name] || [dict exists $inner_dummies $neighbour])} {
            strap $name $direction
        }
    }
}

# emitter exits and ports

foreach {port index name} {E1 1 Q1 E8 2 Q8_0 EREF 3 QREF} {
    lassign [origin $name] x y
    set centre_x [expr {$x + $unit_middle}]
    set centre_y [expr {$y + $unit_middle}]
    set half [expr {$via_size / 2}]
    rect via1 [expr {$centre_x - $half}] [expr {$centre_y - $half}] \
        [expr {$centre_x + $half}] [expr {$centre_y + $half}]
    set low [expr {$centre_y - $exit_width / 2}]
    set high [expr {$centre_y + $exit_width / 2}]
    rect metal2 0 $low [expr {$centre_x + $exit_width / 2}] $high
    pin $port $index metal2 0 $low $exit_width $high
}
pin VSS 4 metal1 0 0 $ring_width $ring_width

# write

select top cell
file mkdir $output/mag $output/gds
cellname filepath $cell $output/mag
save
gds write $output/gds/$cell.gds

puts [format "%s: %d units of %s at %.3f um pitch, %.3f x %.3f um" \
    $cell [dict size $site_of] $kit_cell $pitch $size $size]
puts [format "guard ring: psubdiff, li, mcon and metal1, %.3f um wide, %.3f um off the units" \
    $ring_width $ring_gap]
for {set row [expr {$side - 1}]} {$row >= 0} {incr row -1} {
    set line {}
    for {set column 0} {$column < $side} {incr column} {
        lappend line [format %-6s [dict get $name_at $column,$row]]
    }
    puts "  [join $line]"
}
puts "ports: E1, E8 and EREF on metal2 at the left edge, VSS on the ring's metal1"
exit 0
