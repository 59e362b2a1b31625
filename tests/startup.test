package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work [file normalize build/test/startup]
file delete -force $work
file mkdir $work
set netlist [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set header $work/header.spice
write_text $header ".lib [eldref::ngspice::library] tt\n.temp 27\n.param vdd=1.8\n"

# the bench as signoff runs it, giving its failure flag and its output
proc bench {name netlist args} {
    global env work header
    set folder $work/$name
    file mkdir $folder
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env [list SIGNOFF_DIR $folder SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header]
    set channel [open [concat [list |[info nameofexecutable] benches/startup.tcl] $args [list 2>@1]] r]
    array unset env SIGNOFF_*
    array set env $saved
    set output [string trim [read $channel]]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    list [expr {$status ne "0"}] $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc hold_nodes {name} {
    global work
    regexp -all -inline -line {^bhold_\S+ \S+} [read_text $work/$name/startup.sp]
}

# A flat copy of the schematic netlist, with the cells below eldref_bgr typed out in place
# and their inner nets at the top under their own names, as a labelled extraction gives them.
proc flatten {lines} {
    set definitions [eldref::loop::definitions $lines]
    lassign [dict get $definitions eldref_bgr] name pins body
    set flat [list ".subckt eldref_bgr $pins"]
    foreach line $body {
        lassign [eldref::loop::element $line] kind instance nodes model
        if {$kind ne "x" || ![dict exists $definitions [string tolower $model]]} {
            lappend flat $line
            continue
        }
        lassign [dict get $definitions [string tolower $model]] child child_pins child_body
        set map {}
        foreach pin $child_pins node $nodes {
            dict set map [string tolower $pin] $node
        }
        foreach inner $child_body {
            set words [regexp -all -inline {\S+} $inner]
            lassign [eldref::loop::element $inner] inner_kind inner_name inner_nodes
            set renamed [list [string index $inner_name 0]_${instance}_$inner_name]
            foreach node $inner_nodes {
                set key [string tolower $node]
                lappend renamed [expr {[dict exists $map $key] ? [dict get $map $key] : $node}]
            }
            lappend flat [join [concat $renamed [lrange $words [llength $renamed] end]]]
        }
    }
    lappend flat .ends
    join $flat \n
}

if {[file readable $netlist]} {
    write_text $work/flat.spice [flatten [eldref::ngspice::netlist_lines $netlist]]\n
}
set hierarchical [bench hierarchical $netlist -state internal_vdd]
set flat [bench flat $work/flat.spice -state internal_vdd]

test startup-1.1 {the schematic holds the start-up's own nets inside XSU and the others at the top} -body {
    hold_nodes hierarchical
} -result {{bhold_mg xdut.mg} {bhold_cg xdut.cg} {bhold_nb xdut.nb} {bhold_va xdut.va} {bhold_vb xdut.vb}\
    {bhold_vref vref} {bhold_eref xdut.eref} {bhold_s xdut.xsu.s} {bhold_s1 xdut.xsu.s1} {bhold_kick xdut.kick}\
    {bhold_cs xdut.xsu.cs} {bhold_tb xdut.xsu.tb}}

test startup-1.2 {the schematic starts from every internal node at VDD at tt, 27 C and 1.8 V} -body {
    lassign $hierarchical failed output
    set settle [figure $output settle_us]
    list $failed [regexp {VREF ends at 0\.6\d+ V$} [lindex [split $output \n] 0]] [expr {$settle > 0 && $settle < 50}]
} -result {0 1 1}

test startup-1.3 {a flat copy holds the same nets at the top and settles as the schematic does} -body {
    lassign $hierarchical -> reference
    lassign $flat failed output
    list $failed [lsearch -all -inline -glob [hold_nodes flat] *xsu*] \
        [expr {abs([figure $output settle_us] - [figure $reference settle_us]) < 0.05}]
} -result {0 {} 1}

# stand-ins that lack a held net
proc stand_in {missing} {
    set lines [list ".subckt eldref_bgr VDD VSS VREF PD" "rvref VREF VSS 100k"]
    foreach net {MG CG NB VA VB EREF S S1 KICK CS TB} {
        if {$net ne $missing} {
            lappend lines "r[string tolower $net] $net VSS 100k"
        }
    }
    lappend lines .ends
    join $lines \n
}

test startup-2.1 {a netlist without the sense node S fails before any simulation} -body {
    write_text $work/no_s.spice [stand_in S]\n
    lassign [bench no_s $work/no_s.spice] failed output
    list $failed $output [file exists $work/no_s/startup.sp]
} -result [list 1 "startup: no net S in eldref_bgr or in any subcircuit below it, in $work/no_s.spice" 0]

test startup-2.2 {a netlist without the mirror gate MG fails in the same way} -body {
    write_text $work/no_mg.spice [stand_in MG]\n
    bench no_mg $work/no_mg.spice
} -result [list 1 "startup: no net MG in eldref_bgr or in any subcircuit below it, in $work/no_mg.spice"]

test startup-2.3 {a missing netlist and one without its .ends fail} -body {
    write_text $work/open.spice ".subckt eldref_bgr VDD VSS VREF PD\nrvref VREF VSS 100k\n"
    list [bench absent $work/absent.spice] [bench open $work/open.spice]
} -result [list [list 1 "startup: no netlist $work/absent.spice, in $work/absent.spice"] \
    [list 1 "startup: subcircuit eldref_bgr has no .ends, in $work/open.spice"]]

cleanupTests
