set source [file rootname $env(ELDREF_LAYOUT)]
set copy $env(ELDREF_COPY)
set mutation $env(ELDREF_MUTATION)

drc off
units internal
snap internal
load $source
set cell [file tail $source]

# each step is {move INSTANCE DX DY} in um or {delete INSTANCE}
select clear
foreach step $mutation {
    switch -- [lindex $step 0] {
        move {
            lassign $step - instance dx dy
            select cell $instance
            move [expr {$dx}]um [expr {$dy}]um
        }
        delete {
            select cell [lindex $step 1]
            delete
        }
        default {
            error "unknown mutation step $step"
        }
    }
    select clear
}

# the strip cells are written beside the copy, because a saved use line keeps its path relative to the source
set folder [file dirname $copy]
file mkdir $folder
set written [list $cell]
select top cell
foreach instance [instance list children] {
    lappend written [instance list celldef $instance]
}
select clear
set written [lsort -unique $written]
foreach def $written {
    cellname filepath $def $folder
}
writeall force {*}$written
exit 0
