set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set folder build/studies/temp_steps
file mkdir $folder
set netlist [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]

# The kit's section of a process corner, with its resistors and capacitors moved to low or
# high when passives names one, and its includes made absolute, as signoff writes a corner.
proc corner {process {passives typical}} {
    set library [eldref::ngspice::library]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> section]} {
        error "$library has no section $process"
    }
    if {$passives eq "typical"} {
        set changes {}
    } else {
        set changes [list parameters_res_nom parameters_res_$passives parameters_cap_nom parameters_cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives]
    }
    foreach {old new} $changes {
        if {[string first $old $section] < 0} {
            error "section $process of $library names no $old"
        }
    }
    set section [string map $changes $section]
    set base [file dirname $library]
    regsub -all -line {^\.include (\S+)$} $section ".include $base/\\1" section
    return $section
}

# the temp bench at three steps
set bench [open benches/temp.sp r]
set text [read $bench]
close $bench
set listed "set temperatures = ( [eldref::window::temperatures -40 125] )\n"
if {[string first $listed $text] < 0} {
    error "benches/temp.sp does not list -40 C to 125 C in steps of 5 C"
}
set runs {}
foreach {name process passives vdd temperature} {tt tt typical 1.8 27 sf_rlow sf low 1.4 -40} {
    set header [list [corner $process $passives] ".temp $temperature" ".param vdd=$vdd"]
    foreach step {5 2.5 1} {
        set deck [string map [list $listed "set temperatures = ( [eldref::window::temperatures -40 125 $step] )\n"] $text]
        set lines [split $deck \n]
        dict set runs ${name}_$step [join [list [lindex $lines 0] {*}$header ".include $netlist" \
            {*}[lrange $lines 1 end]] \n]
    }
}
set logs [eldref::ngspice::run_all $folder/runs $runs]

# agreement within 0.2 ppm/C
set worst 0
foreach name {tt sf_rlow} {
    set figures {}
    foreach step {5 2.5 1} {
        lappend figures [dict get [eldref::ngspice::figures [dict get $logs ${name}_$step] tc_ppm] tc_ppm]
    }
    set spread [expr {[tcl::mathfunc::max {*}$figures] - [tcl::mathfunc::min {*}$figures]}]
    set worst [expr {max($worst, $spread)}]
    puts [format "%-8s tc at 5, 2.5 and 1 C steps: %.4f %.4f %.4f ppm/C, spread %.4f" $name {*}$figures $spread]
}
if {$worst > 0.2} {
    puts "the steps disagree by [format %.4f $worst] ppm/C, more than 0.2"
    exit 1
}
