package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set kit $env(PDK_ROOT)
set work build/test/make
file delete -force $work
file mkdir $work/empty_root

# The flags and kit of the make that runs make test are cleared first, so each case sets its own.
proc make_run {settings args} {
    set names {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES PDK PDK_ROOT}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set code [catch {exec make {*}$args 2>@1} output options]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    return [list $code $output]
}

proc stop_message {output} {
    if {[regexp -line {\*\*\* (.*)\.  Stop\.$} $output -> message]} {
        return $message
    }
    return "no stop message in: $output"
}

# a target that prints what the recipes see
set shown {kit_shown: ; @echo "$$PDK $$PDK_ROOT"}

test make-1.1 {with PDK_ROOT unset make all stops and names PDK_ROOT} -body {
    lassign [make_run {} -n all] code output
    list $code [stop_message $output]
} -result {2 {PDK_ROOT is not set; it must name the folder that holds sky130A}}

test make-1.2 {with PDK_ROOT unset the default goal stops too} -body {
    lassign [make_run {} -n] code output
    list $code [stop_message $output]
} -result {2 {PDK_ROOT is not set; it must name the folder that holds sky130A}}

test make-1.3 {with PDK_ROOT at an empty folder make stops and names the missing kit} -body {
    lassign [make_run [list PDK_ROOT $work/empty_root] -n all] code output
    list $code [stop_message $output]
} -result {2 {PDK_ROOT is build/test/make/empty_root, which holds no sky130A/libs.tech}}

test make-1.4 {PDK_ROOT at an empty folder given on the command line} -body {
    lassign [make_run {} -n all PDK_ROOT=$work/empty_root] code output
    list $code [stop_message $output]
} -result {2 {PDK_ROOT is build/test/make/empty_root, which holds no sky130A/libs.tech}}

test make-1.5 {clean needs no kit} -body {
    make_run {} -n clean
} -result {0 {rm -rf build}}

test make-2.1 {with PDK unset and PDK_ROOT set make all goes ahead} -body {
    lindex [make_run [list PDK_ROOT $kit] -n all] 0
} -result 0

test make-2.2 {with PDK unset the recipes see PDK as sky130A and PDK_ROOT as set} -body {
    make_run [list PDK_ROOT $kit] --eval $shown kit_shown
} -result [list 0 "sky130A $kit"]

test make-2.3 {PDK_ROOT given on the command line reaches the recipes} -body {
    make_run {} --eval $shown kit_shown PDK_ROOT=$kit
} -result [list 0 "sky130A $kit"]

# a window without a sizing
# A copy of the sources that make reads, with a window in spec/ that has no sizing yet.
set project $work/project
file mkdir $project
foreach part {Makefile bin tcl spec views xschem layout benches} {
    file copy $part $project/$part
}
file copy tests/cases/spec/window_1v5_1v9.yaml $project/spec/window_1v5_1v9.yaml

test make-3.1 {make names the command that sizes a window in spec/ without a sizing} -body {
    lassign [make_run [list PDK_ROOT $kit] -n -C $project] code output
    list $code [stop_message $output]
} -result {2 {views/window_1v5_1v9.sizing.yaml is missing; write it with bin/eldref size spec/window_1v5_1v9.yaml}}

test make-3.2 {make all and make windows stop the same way} -body {
    set result {}
    foreach goal {all windows} {
        lassign [make_run [list PDK_ROOT $kit] -n -C $project $goal] code output
        lappend result $code [string match "*bin/eldref size spec/window_1v5_1v9.yaml*" [stop_message $output]]
    }
    return $result
} -result {2 1 2 1}

test make-3.3 {the default window's missing sizing names its own command} -body {
    file delete $project/spec/window_1v5_1v9.yaml $project/views/eldref_bgr.sizing.yaml
    lassign [make_run [list PDK_ROOT $kit] -n -C $project layouts] code output
    list $code [stop_message $output]
} -result {2 {views/eldref_bgr.sizing.yaml is missing; write it with bin/eldref size spec/eldref_bgr.yaml}}

test make-3.4 {with every sizing in place make goes ahead} -body {
    file copy views/eldref_bgr.sizing.yaml $project/views/eldref_bgr.sizing.yaml
    lindex [make_run [list PDK_ROOT $kit] -n -C $project] 0
} -result 0

test make-3.5 {make -B goes ahead with every sizing in place, as CI calls it} -body {
    lindex [make_run [list PDK_ROOT $kit] -n -B -C $project schematics] 0
} -result 0

cleanupTests
