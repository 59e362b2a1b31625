set source [file rootname $env(ELDREF_LAYOUT)]
set copy $env(ELDREF_COPY)
set mutation $env(ELDREF_MUTATION)

drc off
snap internal
load $source
select top cell
lassign [box values] top_x1 top_y1 top_x2 top_y2

# extent of the units
set units_x1 $top_x2
set units_y1 $top_y2
set units_x2 $top_x1
set units_y2 $top_y1
foreach instance [instance list children] {
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set units_x1 [expr {min($units_x1, $x1)}]
    set units_y1 [expr {min($units_y1, $y1)}]
    set units_x2 [expr {max($units_x2, $x2)}]
    set units_y2 [expr {max($units_y2, $y2)}]
}
set middle_x [expr {($units_x1 + $units_x2) / 2}]
set middle_y [expr {($units_y1 + $units_y2) / 2}]

# erase acts on the top cell alone, so the kit cells keep their own rings
select clear
switch -- [lindex $mutation 0] {
    ring_removed {
        box values $top_x1 $top_y1 $top_x2 $top_y2
        erase psubdiff,psubdiffcont
    }
    cut_left {
        box values $top_x1 [expr {$middle_y - 100}] $units_x1 [expr {$middle_y + 100}]
        erase psubdiff,psubdiffcont
    }
    cut_top {
        box values [expr {$middle_x - 100}] $units_y2 [expr {$middle_x + 100}] $top_y2
        erase psubdiff,psubdiffcont
    }
    move {
        lassign $mutation - instance dx dy
        select cell $instance
        move [expr {$dx}]um [expr {$dy}]um
    }
    default {
        error "unknown mutation $mutation"
    }
}

select clear
file mkdir [file dirname $copy]
save $copy
exit 0
