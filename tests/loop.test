package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work [file normalize build/test/loop]
set cases tests/cases/loop
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# stand-in loops
# The stand-in's loop is 1000 at DC with real poles at 1 kHz, 2 MHz and 20 MHz, fast enough
# for the bench's pseudo-transient to settle it. stage is
# the transconductance of its last stage, which sets the sign and size of the loop, shunt a
# conductance on MG, offset the level that VB starts from and scale the ratio of VREF to VB.
# drift sets how far VREF still creeps at the operating point, and output_cap the first pole.
set header $work/header.spice
write_text $header ".temp 27\n.param vdd=1.8\n"

proc standin {name {stage 1u} {shunt 0} {scale 1} {offset 0.6} {drift 0} {output_cap 1.59155p}} {
    global cases work
    set text [string map [list @STAGE@ $stage @SHUNT@ $shunt @SCALE@ $scale @OFFSET@ $offset @DRIFT@ $drift \
        @OUTPUT_CAP@ $output_cap] \
        [read_text $cases/standin.spice]]
    if {[string first @ $text] >= 0} {
        error "a placeholder of $cases/standin.spice is left"
    }
    set path $work/$name.spice
    write_text $path $text
    return $path
}

proc bench {name netlist schematic {header ""} {script benches/loop.tcl}} {
    global env work
    if {$header eq ""} {
        set header $::header
    }
    set folder $work/$name
    file mkdir $folder
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env [list SIGNOFF_DIR $folder SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header]
    set command [list |[info nameofexecutable] $script]
    if {$schematic ne ""} {
        lappend command -schematic $schematic
    }
    set channel [open [concat $command [list 2>@1]] r]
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

# hand calculation
# Loop gain and phase of the stand-in, and the frequencies at which the gain falls to 1 and
# the phase to -180 degrees, by bisection on a logarithmic axis.
set poles {1e3 2e6 20e6}

proc magnitude {frequency} {
    set product 1000.0
    foreach pole $::poles {
        set product [expr {$product / sqrt(1 + ($frequency / $pole) ** 2)}]
    }
    return $product
}

proc phase {frequency} {
    set sum 0.0
    foreach pole $::poles {
        set sum [expr {$sum - atan($frequency / $pole) * 180 / acos(-1)}]
    }
    return $sum
}

proc solve {function target} {
    set low 0.0
    set high 9.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[$function [expr {10 ** $middle}]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {10 ** $low}
}

set crossover [solve magnitude 1.0]
set hand_phase_margin [expr {180 + [phase $crossover]}]
set hand_gain_margin [expr {-20 * log10([magnitude [solve phase -180.0]])}]

test loop-1.1 {the hand calculation of the stand-in} -body {
    list [format %.1f $hand_phase_margin] [format %.1f $hand_gain_margin]
} -result {63.0 26.9}

set normal [standin normal]
set normal_run [bench normal $normal $normal]

test loop-1.2 {the stand-in's margins equal the hand calculation within 1 degree and 0.5 dB} -body {
    lassign $normal_run failed output
    list $failed [near [figure $output phase_margin_deg] $hand_phase_margin 1] \
        [near [figure $output gain_margin_db] $hand_gain_margin 0.5]
} -result {0 1 1}

test loop-1.3 {the stand-in's return ratio at DC is 1000 and its gain 60 dB} -body {
    lassign $normal_run failed output
    list [near [figure $output return_ratio] 1000 1] [near [figure $output loop_gain_db] 60 0.01]
} -result {1 1}

test loop-1.4 {the stand-in's conductance at MG is its 100 Mohm and its opamp gain 100} -body {
    lassign $normal_run failed output
    list [near [figure $output open_conductance_ns] 10 0.01] [near [figure $output opamp_conductance_ns] 10 0.01] \
        [near [figure $output gain_db] 40 0.01] [figure $output moved_gates]
} -result {1 1 1 2}

# feedback and open-loop poles
# A loop of -0.5 settles with twice its first pole's time constant, 318 us at 1 kHz, and
# would fail as unsettled, so this stand-in's first pole is put at 100 kHz.
test loop-2.1 {a loop with positive feedback at DC fails} -body {
    set path [standin positive -0.5n 0 1 0.6074 0 15.9155f]
    bench positive $path $path
} -match regexp -result {^1 .*return ratio at DC is -0\.5\d*, so the feedback through the cut is positive}

test loop-2.2 {a conductance of -0.1 nS at MG with its gates held fails as a pole in the right half plane} -body {
    set path [standin negative 1u -10.1n]
    bench negative $path $path
} -match regexp -result {^1 .*MG has -0\.1\d* nS with its gates held, so the opened loop has a pole in the right half plane}

test loop-2.3 {a conductance of +0.1 nS at MG passes with the same margins} -body {
    set path [standin positive_conductance 1u -9.9n]
    lassign [bench positive_conductance $path $path] failed output
    list $failed [near [figure $output open_conductance_ns] 0.1 0.001] \
        [near [figure $output phase_margin_deg] $hand_phase_margin 1]
} -result {0 1 1}

# running point
test loop-3.1 {VREF of 0.498 V fails} -body {
    set path [standin low 1u 0 0.82]
    bench low $path $path
} -match regexp -result {^1 .*VREF is 0\.498\d* V at the operating point, outside 0\.5 V to 0\.7 V}

test loop-3.2 {VREF of 0.504 V passes} -body {
    set path [standin low_inside 1u 0 0.83]
    lindex [bench low_inside $path $path] 0
} -result 0

test loop-3.3 {VREF of 0.705 V fails} -body {
    set path [standin high 1u 0 1.16]
    bench high $path $path
} -match regexp -result {^1 .*VREF is 0\.704\d* V at the operating point}

test loop-3.4 {VREF of 0.699 V passes} -body {
    set path [standin high_inside 1u 0 1.15]
    lindex [bench high_inside $path $path] 0
} -result 0

# settled operating point
# The stand-in's creep moves VREF in the hold by drift F exp(-t/tau) (1 - exp(-h/tau)), with
# F = 0.38 mV and tau = 0.25 ms from its resistors and capacitor, the pseudo-transient's end
# t = 100 us and the hold h = 10 us.
proc creep_drift {move} {
    set final [expr {1e3 / (2.63058e6 + 1e3)}]
    set tau [expr {2.63058e6 * 1e3 / (2.63058e6 + 1e3) * 250.095e-9}]
    expr {$move / ($final * exp(-100e-6 / $tau) * (1 - exp(-10e-6 / $tau)))}
}

proc creep {output} {
    if {![regexp {VREF moves by (\S+) V in the 10 us hold} $output -> move]} {
        return ""
    }
    return $move
}

test loop-3.5 {VREF creeping 10.1 uV in the hold fails} -body {
    set path [standin creep_past 1u 0 1 0.6 [creep_drift 10.1e-6]]
    lassign [bench creep_past $path $path] failed output
    list $failed [near [creep $output] 10.1e-6 0.02e-6] [string match {*the block has not settled*} $output]
} -result {1 1 1}

test loop-3.6 {VREF creeping 9.9 uV in the hold passes} -body {
    set path [standin creep_inside 1u 0 1 0.6 [creep_drift 9.9e-6]]
    lindex [bench creep_inside $path $path] 0
} -result 0

# gates against the schematic
test loop-4.1 {a netlist that lacks one gate on MG fails against the schematic} -body {
    set text [read_text $normal]
    regsub -line {^mf VDD MG s VSS exact_nmos W=10 L=1$} $text "mf VDD MG s VSS exact_nmos W=10 L=1\nmextra VDD MG s VSS exact_nmos W=1 L=1" wider
    write_text $work/wider.spice $wider
    bench wider_schematic $normal $work/wider.spice
} -match glob -result {1 *gates moved off MG and VB differ from the schematic's*}

test loop-4.2 {a gate split into two fingers of half the width matches the schematic} -body {
    set text [read_text $normal]
    set count [regsub -line {^mf VDD MG s VSS exact_nmos W=10 L=1$} $text \
        "mf VDD MG s VSS exact_nmos W=5 L=1\nmg VDD MG s VSS exact_nmos W=5 L=1" split]
    write_text $work/split.spice $split
    lassign [bench split $work/split.spice $normal] failed output
    list $count $failed [figure $output moved_gates]
} -result {1 0 3}

test loop-4.3 {a netlist with no gate on MG fails} -body {
    set text [read_text $normal]
    regsub -line {^mf VDD MG s VSS} $text {mf VDD VA s VSS} moved
    write_text $work/no_gate.spice $moved
    bench no_gate $work/no_gate.spice $work/no_gate.spice
} -match glob -result {1 *no transistor gate on MG*}

# missing and garbled input
test loop-5.1 {a missing netlist fails} -body {
    bench missing $work/absent.spice $normal
} -match glob -result {1 *no netlist *absent.spice*}

test loop-5.2 {a netlist without eldref_bgr fails} -body {
    write_text $work/no_core.spice [string map {eldref_bgr eldref_core} [read_text $normal]]
    bench no_core $work/no_core.spice $normal
} -match glob -result {1 *no subcircuit eldref_bgr in the netlist*}

test loop-5.3 {a subcircuit without .ends fails} -body {
    set text [read_text $normal]
    write_text $work/no_ends.spice [string range $text 0 [string last .ends $text]-1]
    bench no_ends $work/no_ends.spice $normal
} -match glob -result {1 *subcircuit eldref_bgr has no .ends*}

test loop-5.4 {a gate width that is not a number fails} -body {
    write_text $work/garbled.spice [string map {{mf VDD MG s VSS exact_nmos W=10} {mf VDD MG s VSS exact_nmos W=ten}} \
        [read_text $normal]]
    bench garbled $work/garbled.spice $normal
} -match glob -result {1 *mf has w=ten, which is not a plain positive number*}

test loop-5.5 {the bench without -schematic fails} -body {
    bench no_schematic $normal ""
} -result {1 {loop: -schematic must name the schematic netlist, whose gates on MG the cut must match}}

test loop-5.6 {a missing header fails the run} -body {
    bench no_header $normal $normal $work/absent_header.spice
} -match glob -result {1 {loop: ngspice failed: closed*}}

test loop-5.7 {the bench outside signoff stops at the missing SIGNOFF_DIR} -body {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set channel [open [list |[info nameofexecutable] benches/loop.tcl -schematic $normal 2>@1] r]
    array set env $saved
    set output [string trim [read $channel]]
    list [catch {close $channel}] $output
} -result {1 {loop: SIGNOFF_DIR is not set; signoff runs this script as a command bench}}

# margins
test loop-6.1 {the first fall through 0 dB sets the phase margin, whichever comes first} -body {
    set frequencies {1 10 100 1000 10000}
    list [dict get [eldref::loop::margins $frequencies {10 -10 10 -10 -20} {0 -100 -120 -190 -200}] crossover_hz] \
        [dict get [eldref::loop::margins $frequencies {10 10 10 -10 -20} {0 -100 -120 -190 -200}] crossover_hz]
} -result {3.1622776601683795 316.22776601683796}

test loop-6.2 {a phase that starts past 90 degrees from 0 is refused, one just inside is taken} -body {
    set frequencies {1 10 100}
    list [catch {eldref::loop::margins $frequencies {10 -10 -20} {-90.1 -170 -190}} message] $message \
        [dict exists [eldref::loop::margins $frequencies {10 -10 -20} {-89.9 -170 -190}] phase_margin_deg]
} -result {1 {the phase starts at -90.1 degrees, not near 0} 1}

test loop-6.3 {a phase that never reaches -180 degrees has no gain margin} -body {
    eldref::loop::margins {1 10 100} {10 -10 -20} {0 -90 -179.9}
} -returnCodes error -result {the phase never falls through -180 degrees up to 100 Hz}

test loop-6.4 {a gain that never falls to 0 dB is refused} -body {
    eldref::loop::margins {1 10 100} {30 20 0.1} {0 -90 -190}
} -returnCodes error -result {the loop gain never falls through 0 dB}

test loop-6.5 {a garbled or short sweep is refused} -body {
    list [catch {eldref::loop::margins {1 10} {10 nan} {0 -200}} first] $first \
        [catch {eldref::loop::margins {1} {10} {0}} second] $second \
        [catch {eldref::loop::margins {10 1} {10 -10} {0 -200}} third] $third
} -result {1 {'nan' is not a number} 1 {1 frequencies against 1 gains and 1 phases} 1 {frequencies do not rise at point 1}}

# the real core
# A flat copy of the schematic netlist, with every subcircuit of the project typed out in
# place, must give the same gates and the same loop as the hierarchical one.
set netlist build/eldref_bgr/netlist/eldref_bgr.spice

proc flatten {lines} {
    set definitions [eldref::loop::definitions $lines]
    lassign [dict get $definitions eldref_bgr] name pins body
    set flat [list ".subckt eldref_bgr $pins"]
    foreach line $body {
        lassign [eldref::loop::element $line] kind instance nodes model parameters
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
                lappend renamed [expr {[dict exists $map $key] ? [dict get $map $key] : "${instance}_$node"}]
            }
            lappend flat [join [concat $renamed [lrange $words [llength $renamed] end]]]
        }
    }
    lappend flat .ends
    join $flat \n
}

set real_header $work/real_header.spice
write_text $real_header ".lib [eldref::ngspice::library] tt\n.temp 27\n.param vdd=1.8\n"
if {[file readable $netlist]} {
    write_text $work/flat.spice [flatten [eldref::ngspice::netlist_lines $netlist]]\n
    set hierarchical_run [bench hierarchical [file normalize $netlist] [file normalize $netlist] $real_header]
    set flat_run [bench flat $work/flat.spice [file normalize $netlist] $real_header]
}

# Design review finding K4: a copy of the bench whose pseudo-transient ends at 8 us, at tt,
# 27 C and 1.95 V, keeps a core still starting as its operating point.
set cut_script $work/loop_cut.tcl
set script_text [read_text benches/loop.tcl]
set cut_text [string map [list {optran 0 0 0 0.5u 100u 10u} {optran 0 0 0 0.5u 8u 8u} \
    {set root [file dirname [file dirname [file normalize [info script]]]]} [list set root $root]] $script_text]
write_text $cut_script $cut_text
set top_header $work/top_header.spice
write_text $top_header ".lib [eldref::ngspice::library] tt\n.temp 27\n.param vdd=1.95\n"
if {[file readable $netlist]} {
    set cut_run [bench cut [file normalize $netlist] [file normalize $netlist] $top_header $cut_script]
}

test loop-7.0 {the core cut at 8 us at tt, 27 C and 1.95 V fails as not settled} -body {
    list [expr {$cut_text ne $script_text}] {*}$cut_run
} -match glob -result {1 1 {*VREF moves by * V in the 10 us hold of the operating point; the block has not settled*}}

test loop-7.1 {the flat copy holds no eldref_opamp and no subcircuit call of the project} -constraints {} -body {
    set text [read_text $work/flat.spice]
    list [regexp -nocase {eldref_(opamp|mirror|startup|cap_cc|cap_co|pnp_array|res_array)} $text] \
        [regexp -all {(?n)^\.subckt} $text]
} -result {0 1}

test loop-7.2 {the schematic at tt moves eight gates, and its loop is stable with negative feedback} -body {
    lassign $hierarchical_run failed output
    list $failed [figure $output moved_gates] [expr {[figure $output return_ratio] > 0}] \
        [expr {[figure $output open_conductance_ns] > 0}] [expr {[figure $output opamp_conductance_ns] < 0}]
} -result {0 8 1 1 1}

test loop-7.3 {the flat copy moves the same gates and gives the same margins} -body {
    lassign $hierarchical_run -> hierarchical
    lassign $flat_run failed flat
    list $failed [figure $flat moved_gates] \
        [near [figure $flat phase_margin_deg] [figure $hierarchical phase_margin_deg] 0.01] \
        [near [figure $flat gain_margin_db] [figure $hierarchical gain_margin_db] 0.01] \
        [near [figure $flat return_ratio] [figure $hierarchical return_ratio] 1] \
        [regexp {opamp_conductance_ns} $flat] [regexp {own output conductance cannot be told apart} $flat]
} -result {0 8 1 1 1 0 1}

cleanupTests
