package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/headroom
file delete -force $work
file mkdir $work
set tables [eldref::tables::load build/eldref/tables]

proc window {name low} {
    global work
    set channel [open spec/eldref_bgr.yaml r]
    set text [read $channel]
    close $channel
    set path $work/$name.yaml
    set channel [open $path w]
    puts -nonewline $channel [string map [list "min_v: 1.4" "min_v: $low" "name: eldref_bgr" "name: $name"] $text]
    close $channel
    eldref::spec::read $path
}

proc branch_at {result t} {
    lassign [dict get $result branch] temperatures currents
    lindex $currents [lsearch -exact -real $temperatures $t]
}

# synthetic quantity for the picking order
proc planted {low_corner low_temperature data corner t} {
    if {$corner eq $low_corner && $t == $low_temperature} {
        return -1.0
    }
    return [expr {[lsearch $eldref::tables::corners $corner] + $t / 1000.0}]
}

test headroom-1.1 {lowest finds a value planted at the first corner and first temperature} -body {
    eldref::sizing::lowest $tables {-40 27 125} [list planted tt -40]
} -result {-1.0 tt -40}

test headroom-1.2 {lowest finds a value planted at the last corner and last temperature} -body {
    eldref::sizing::lowest $tables {-40 27 125} [list planted fs 125]
} -result {-1.0 fs 125}

test headroom-1.3 {lowest finds a value planted in the middle} -body {
    eldref::sizing::lowest $tables {-40 27 125} [list planted sf 27]
} -result {-1.0 sf 27}

set default [eldref::sizing::size [eldref::spec::read spec/eldref_bgr.yaml] $tables]
set mirror [dict get $default headroom mirror]
set need [dict get $mirror need]

test headroom-2.1 {the chosen mirror leg clears the opamp floor with the supply margin} -body {
    expr {[dict get $mirror gate] >= $need}
} -result 1

test headroom-2.2 {the next longer leg of the same area misses it, so the chosen one is the longest} -body {
    set lengths $eldref::sizing::mirror_lengths
    set longer [lindex $lengths [expr {[lsearch -exact -real $lengths [dict get $mirror length]] - 1}]]
    set width [eldref::sizing::ceiling [expr {$eldref::sizing::mirror_area / $longer}] 0.5]
    set current [branch_at $default -40]
    set gate [expr {1.4 - [eldref::tables::vgs $tables sf p $current $width $longer 0 -40]}]
    list [expr {$gate < $need}] [expr {$width * $longer >= $eldref::sizing::mirror_area}]
} -result {1 1}

# the window whose shortest leg just reaches the need
set shortest [lindex $eldref::sizing::mirror_lengths end]
set shortest_width [eldref::sizing::ceiling [expr {$eldref::sizing::mirror_area / $shortest}] 0.5]
set mirror_edge [expr {$need + [eldref::tables::vgs $tables sf p [branch_at $default -40] \
    $shortest_width $shortest 0 -40]}]

test headroom-3.1 {a window 5 mV below the mirror's edge is refused with the corner and the missing millivolts} -body {
    set low [format %.3f [expr {$mirror_edge - 0.005}]]
    eldref::sizing::size [window mirror_below $low] $tables
} -returnCodes error -match regexp -result {mirror_below\.yaml: supply window .* too low for the PMOS threshold: at the sf corner, -40(\.0)? C .* mirror gate of 720/2 sits at .* [4-6] mV short}

test headroom-3.2 {the window 5 mV above the mirror's edge passes the mirror and stops at the cascode} -body {
    set low [format %.3f [expr {$mirror_edge + 0.005}]]
    eldref::sizing::size [window mirror_above $low] $tables
} -returnCodes error -match regexp -result {mirror_above\.yaml: .* cascode gate of 160/1 sits at}

# the window whose cascode gate just reaches its sink
set cascode [dict get $default headroom cascode]
set cascode_edge [expr {1.4 - [dict get $cascode gate] + [dict get $cascode need]}]

test headroom-4.1 {a window 5 mV below the cascode's edge is refused with the missing millivolts} -body {
    set low [format %.3f [expr {$cascode_edge - 0.005}]]
    eldref::sizing::size [window cascode_below $low] $tables
} -returnCodes error -match regexp -result {cascode_below\.yaml: .* at the sf corner, -40(\.0)? C .* [4-6] mV short of the 0\.080 V}

test headroom-4.2 {a window 5 mV above the cascode's edge is sized} -body {
    set low [format %.3f [expr {$cascode_edge + 0.005}]]
    set result [eldref::sizing::size [window cascode_above $low] $tables]
    expr {[dict get $result headroom cascode gate] >= [dict get $result headroom cascode need]}
} -result 1

test headroom-5.1 {the default window leaves the branch node below the mirror and cascode drains} -body {
    set node [dict get $default headroom branch_node]
    list [expr {[dict get $node voltage] < [dict get $node room]}] [format %.2f [dict get $node room]]
} -result {1 1.10}

test headroom-6.1 {a supply budget just below the estimate is refused} -body {
    set spec [eldref::spec::read spec/eldref_bgr.yaml]
    dict set spec budget_current [expr {[dict get $default supply] - 1e-9}]
    eldref::sizing::size $spec $tables
} -returnCodes error -match regexp -result {three legs of .* above the budget}

test headroom-6.2 {a supply budget just above the estimate is met} -body {
    set spec [eldref::spec::read spec/eldref_bgr.yaml]
    dict set spec budget_current [expr {[dict get $default supply] + 1e-9}]
    dict exists [eldref::sizing::size $spec $tables] headroom
} -result 1

cleanupTests
