set generator "eldref caps"
source [file join [file dirname [info script]] common.tcl]

set device sky130_fd_pr__cap_mim_m3_1

# cell, device, top plate net, bottom plate net
set caps {
    eldref_cap_cc CC MG VDD
    eldref_cap_co CO VREF VSS
}

drc off
units microns noprint
file mkdir $output/mag $output/gds
foreach {cell name top bottom} $caps {
    if {[catch {dict get $sizing devices $name} size] || [llength $size] != 2} {
        fail "$sizing_file: devices.$name is missing or not a pair of W and L"
    }
    lassign $size width length
    foreach value $size {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$sizing_file: devices.$name is $size, W and L must be positive numbers"
        }
    }

    # The kit's generator refuses plates over 30 um unless its own limits are raised, and the
    # sizing sets one plate per capacitor, so the limits follow the plate.
    load $cell -silent
    box values 0 0 0 0
    set limit [expr {max($width, $length)}]
    magic::gencell sky130::$device $name w $width l $length wmax $limit lmax $limit
    set kit_cell [instance list celldef $name]

    # The bottom plate is reached through the via3 strip at the kit cell's side and the top
    # plate over its via3 field, both on metal4, which the level above meets from metal4.
    select cell $name
    lassign [box values] placed_x placed_y
    select clear
    load $kit_cell -silent
    select top cell
    lassign [box values] kit_x kit_y
    box values -1000 -1000 1000 1000
    select area mimcc
    lassign [select bbox] field_x1 field_y1 field_x2 field_y2
    select clear
    select area via3
    lassign [select bbox] via_x1 - via_x2 -
    select clear
    load $cell -silent
    set shift_x [expr {$placed_x - $kit_x}]
    set shift_y [expr {$placed_y - $kit_y}]
    set field_x [expr {($field_x1 + $field_x2) / 2.0 + $shift_x}]
    set field_y [expr {($field_y1 + $field_y2) / 2.0 + $shift_y}]
    set via_x [expr {($via_x1 + $via_x2) / 2.0 + $shift_x}]

    set low [expr {$field_y - 0.5}]
    set high [expr {$field_y + 0.5}]
    rect metal4 [expr {$field_x - 0.5}] $low [expr {$field_x + 0.5}] $high
    pin $top 1 metal4 [expr {$field_x - 0.5}] $low [expr {$field_x + 0.5}] $high
    rect metal4 [expr {$via_x - 0.1}] $low [expr {$via_x + 0.1}] $high
    pin $bottom 2 metal4 [expr {$via_x - 0.1}] $low [expr {$via_x + 0.1}] $high

    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "%s: %s of %s, %s x %s um plate, cell %.3f x %.3f um, %s on the top plate, %s on the bottom plate" \
        $cell $name $device $width $length [expr {$x2 - $x1}] [expr {$y2 - $y1}] $top $bottom]

    cellname filepath $kit_cell $output/mag
    cellname filepath $cell $output/mag
    writeall force $kit_cell $cell
    gds write $output/gds/$cell.gds
}
quit -noprompt
