package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref
package require yaml
set cases tests/cases/spec
set work build/test/window
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

set default [slurp signoff/eldref_bgr.limits.toml]
set locked [slurp signoff/eldref_bgr_1v62_1v95.limits.toml]

# exit status and standard error of one bin/eldref run
proc eldref {args} {
    set errors $::work/stderr.txt
    set status 0
    if {[catch {exec bin/eldref {*}$args 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [string trim [slurp $errors]]
}

proc same {first second} {
    if {$first eq $second} {
        return 1
    }
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    if {[string is list $first] && [string is list $second]
            && [llength $first] == [llength $second] && [llength $first] > 1} {
        foreach one $first other $second {
            if {![same $one $other]} {
                return 0
            }
        }
        return 1
    }
    return 0
}

# tables compared in order, numbers numerically
proc differences {first second} {
    set result {}
    if {[llength $first] != [llength $second]} {
        lappend result "[llength $first] tables against [llength $second]"
    }
    foreach one $first other $second {
        lassign $one kind keys
        lassign $other other_kind other_keys
        set label "$kind [expr {[dict exists $keys name] ? [dict get $keys name] : {}}]"
        if {$kind ne $other_kind} {
            lappend result "$label: against a $other_kind table"
            continue
        }
        foreach key [lsort -unique [concat [dict keys $keys] [dict keys $other_keys]]] {
            if {![dict exists $keys $key] || ![dict exists $other_keys $key]} {
                lappend result "$label: $key in one file only"
            } elseif {![same [dict get $keys $key] [dict get $other_keys $key]]} {
                lappend result "$label: $key [dict get $keys $key] against [dict get $other_keys $key]"
            }
        }
    }
    return $result
}

proc tables {kind text} {
    set result {}
    foreach table [eldref::window::parse $text] {
        if {[lindex $table 0] eq $kind} {
            lappend result [lindex $table 1]
        }
    }
    return $result
}

proc corner_supplies {text} {
    set result {}
    foreach corner [tables corner $text] {
        lappend result [dict get $corner name] [dict get $corner vdd]
    }
    return $result
}

proc row_supplies {text} {
    set result {}
    foreach row [tables spec $text] {
        if {[dict exists $row at vdd]} {
            lappend result [dict get $row name] [dict get $row at vdd]
        }
    }
    return $result
}

# every key that no window moves
proc fixed_keys {text} {
    set result {}
    foreach table [eldref::window::parse $text] {
        lassign $table kind keys
        if {$kind eq "corner"} {
            dict unset keys vdd
        }
        if {[dict exists $keys at vdd]} {
            dict unset keys at vdd
        }
        dict unset keys about
        lappend result [list $kind $keys]
    }
    return $result
}

proc changed_abouts {text} {
    set result {}
    foreach row [tables spec $::default] other [tables spec $text] {
        if {[dict get $row about] ne [dict get $other about]} {
            lappend result [dict get $other name] [dict get $other about]
        }
    }
    return $result
}

# reader

test window-1.1 {the default limits read as the top keys, eight corners and seventeen rows} -body {
    set count {}
    foreach table [eldref::window::parse $default] {
        dict incr count [lindex $table 0]
    }
    return $count
} -result {top 1 corner 8 spec 17}

test window-1.2 {inline tables, arrays, booleans and strings read as Tcl values} -body {
    set rows [tables spec $default]
    list [lindex [eldref::window::parse $default] 0] \
        [dict get [lindex $rows 2] at] [dict get [lindex $rows 15] stretch] \
        [dict get [lindex $rows 15] max] [dict get [lindex $rows 4] about]
} -result {{top {kind analog kit sky130}} {temp {-40 27 125} vdd {1.4 1.95}} true 40000\
    {VREF within 1% of its settled value, counted from the start of a 10 us supply ramp, from every initial node state in the bench}}

test window-1.3 {numbers read as numbers} -body {
    lindex [eldref::window::parse "a = 1.70\nb = 1_000\nc = 2.5e-1\nd = +3\ne = -40\nf = \[1.620, 1.95\]\n"] 0 1
} -result {a 1.7 b 1000 c 0.25 d 3 e -40 f {1.62 1.95}}

test window-1.4 {a hash inside a string is no comment, and escapes are read} -body {
    lindex [eldref::window::parse "name = \"a # b\\t\\\"c\\\"\"  # note\n"] 0 1
} -result "name {a # b\t\"c\"}"

# second window

test window-2.1 {1.62 to 1.95 V gives the locked second window row by row and corner by corner} -body {
    differences [eldref::window::parse [eldref::window::limits $default 1.62 1.95]] \
        [eldref::window::parse $locked]
} -result {}

test window-2.2 {bin/eldref limits of the second window's spec gives the locked file} -body {
    set run [eldref limits spec/eldref_bgr_1v62_1v95.yaml -o $work/eldref_bgr_1v62_1v95.limits.toml]
    list [lindex $run 0] [differences [eldref::window::parse [slurp $work/eldref_bgr_1v62_1v95.limits.toml]] \
        [eldref::window::parse $locked]]
} -result {0 {}}

# 1.70 to 1.95 V

set output build/window_1v7_1v95/window_1v7_1v95.limits.toml
file delete -force $output

test window-3.1 {bin/eldref limits writes to build/NAME/NAME.limits.toml by default} -body {
    list {*}[eldref limits $cases/window_1v7_1v95.yaml] [file exists $output]
} -result {0 {} 1}

test window-3.2 {corners of 1.4 V move to 1.70 V, those of 1.95 V stay, tt stays at 1.8 V} -body {
    corner_supplies [slurp $output]
} -result {tt 1.8 ss 1.7 ff 1.95 sf 1.7 fs 1.7 ss_rlow 1.7 sf_rlow 1.7 ff_rhigh 1.7}

test window-3.3 {at supplies run from 1.70 V to 1.95 V} -body {
    row_supplies [slurp $output]
} -result {tc {1.7 1.8 1.95} psrr {1.7 1.95} idd {1.7 1.95} startup {1.7 1.95} startup_mc 1.7\
    vref {1.7 1.95} pd_idd {1.7 1.95} pd_vref {1.7 1.95} phase_margin {1.7 1.95} gain_margin {1.7 1.95}\
    trim_step {1.7 1.95} trimmed_error 1.8 trim_hold {1.7 1.95}}

test window-3.4 {limits, names and temperatures are those of the default window} -body {
    differences [fixed_keys [slurp $output]] [fixed_keys $default]
} -result {}

test window-3.5 {only the about text that names the supply range changes} -body {
    changed_abouts [slurp $output]
} -result {line {change of VREF across the supply range 1.7 to 1.95 V}}

# 1.85 to 1.95 V, finding V6

test window-4.1 {tt and the middle tc supply sit at the 1.85 V low end, which tc lists once} -body {
    eldref limits $cases/window_1v85_1v95.yaml -o $work/window_1v85_1v95.limits.toml
    set text [slurp $work/window_1v85_1v95.limits.toml]
    list [dict get [lindex [tables corner $text] 0] vdd] [dict get [lindex [tables spec $text] 0] at vdd]
} -result {1.85 {1.85 1.95}}

test window-4.2 {no corner or at supply lies outside 1.85 to 1.95 V} -body {
    set text [slurp $work/window_1v85_1v95.limits.toml]
    set supplies [dict values [corner_supplies $text]]
    foreach list [dict values [row_supplies $text]] {
        lappend supplies {*}$list
    }
    list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]
} -result {1.85 1.95}

test window-4.3 {a window below 1.8 V puts tt at its high end} -body {
    set text [eldref::window::limits $default 1.2 1.6]
    list [dict get [lindex [tables corner $text] 0] vdd] [dict get [lindex [tables spec $text] 0] at vdd]
} -result {1.6 {1.2 1.6}}

# windows that end at 1.8 V

test window-4.4 {a window of 1.6 to 1.8 V judges tc at 1.6 V and 1.8 V, each once} -body {
    set run [eldref limits $cases/window_1v6_1v8.yaml -o $work/window_1v6_1v8.limits.toml]
    list {*}$run [dict get [row_supplies [slurp $work/window_1v6_1v8.limits.toml]] tc]
} -result {0 {} {1.6 1.8}}

test window-4.5 {a window of 1.8 to 1.95 V judges tc at 1.8 V and 1.95 V, each once} -body {
    set run [eldref limits $cases/window_1v8_1v95.yaml -o $work/window_1v8_1v95.limits.toml]
    list {*}$run [dict get [row_supplies [slurp $work/window_1v8_1v95.limits.toml]] tc]
} -result {0 {} {1.8 1.95}}

test window-4.6 {no at list of either window holds a supply twice} -body {
    set result {}
    foreach window {window_1v6_1v8 window_1v8_1v95} {
        dict for {row supplies} [row_supplies [slurp $work/$window.limits.toml]] {
            if {[llength [lsort -unique -real $supplies]] != [llength $supplies]} {
                lappend result $window $row $supplies
            }
        }
    }
    return $result
} -result {}

test window-4.7 {the 1.8 V end keeps its corners, tt among them, at 1.8 V} -body {
    list [corner_supplies [slurp $work/window_1v6_1v8.limits.toml]] \
        [corner_supplies [slurp $work/window_1v8_1v95.limits.toml]]
} -result {{tt 1.8 ss 1.6 ff 1.8 sf 1.6 fs 1.6 ss_rlow 1.6 sf_rlow 1.6 ff_rhigh 1.6}\
    {tt 1.8 ss 1.8 ff 1.95 sf 1.8 fs 1.8 ss_rlow 1.8 sf_rlow 1.8 ff_rhigh 1.8}}

# default window

test window-5.1 {the default window gives the default file byte for byte} -body {
    expr {[eldref::window::limits $default 1.4 1.95] eq $default}
} -result 1

test window-5.2 {bin/eldref limits of the default spec gives the default limits} -body {
    set default_output build/eldref_bgr/eldref_bgr.limits.toml
    file delete $default_output
    set run [eldref limits spec/eldref_bgr.yaml]
    list {*}$run [differences [eldref::window::parse [slurp $default_output]] [eldref::window::parse $default]]
} -result {0 {} {}}

# refusals

test window-6.1 {an output in signoff/ is refused and not written} -body {
    set run [eldref limits $cases/window_1v7_1v95.yaml -o signoff/window_1v7_1v95.limits.toml]
    list {*}$run [file exists signoff/window_1v7_1v95.limits.toml]
} -match regexp -result {^1 {eldref: signoff/window_1v7_1v95\.limits\.toml is in signoff/[^\n]*locked[^\n]*} 0$}

test window-6.2 {an output that reaches signoff/ through build/ is refused} -body {
    set path $work/../../../signoff/window_1v7_1v95.limits.toml
    set run [eldref limits $cases/window_1v7_1v95.yaml -o $path]
    list [lindex $run 0] [string match "*is in signoff/*" [lindex $run 1]] \
        [file exists signoff/window_1v7_1v95.limits.toml]
} -result {1 1 0}

test window-6.3 {the locked second window is not overwritten} -body {
    set run [eldref limits $cases/window_1v85_1v95.yaml -o ./signoff/eldref_bgr_1v62_1v95.limits.toml]
    list [lindex $run 0] [expr {[slurp signoff/eldref_bgr_1v62_1v95.limits.toml] eq $locked}]
} -result {1 1}

test window-6.4 {garbled lines are refused by their number} -body {
    set result {}
    foreach line [list \
            "vdd = \[1.4, 1.95" \
            "at = \{vdd = \[1.4, 1.95\]" \
            "name = \"tt" \
            "vdd 1.4" \
            "\[corner\]" \
            "max = 60 60" \
            "max = 060" \
            "stretch = yes" \
            "about = \"a \\q b\"" \
            "at = \{vdd = \[1.4\], vdd = \[1.95\]\}" \
            "name = \"ss\""] {
        if {[catch {eldref::window::parse "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\n$line\n"} message]} {
            lappend result [lindex [split $message :] 0]
        } else {
            lappend result read
        }
    }
    return $result
} -result [lrepeat 11 {line 5}]

test window-6.5 {a garbled default is refused by its line before any supply moves} -body {
    set lines [split $default \n]
    set at [lsearch -exact $lines {at = {vdd = [1.4, 1.8, 1.95]}}]
    lset lines $at [string range [lindex $lines $at] 0 end-1]
    list [catch {eldref::window::limits [join $lines \n] 1.62 1.95} message] \
        [string match "line [expr {$at + 1}]: at: *" $message]
} -result {1 1}

test window-6.6 {a supply that is neither end of the default window nor 1.8 V is refused} -body {
    set lines [split $default \n]
    set at [lsearch -exact $lines {vdd = 1.8}]
    lset lines $at {vdd = 1.7}
    list [catch {eldref::window::limits [join $lines \n] 1.62 1.95} message] \
        [string match "line [expr {$at + 1}]: supply 1.7 V *" $message]
} -result {1 1}

test window-6.7 {a window with its ends the wrong way round is refused} -body {
    list [catch {eldref::window::limits $default 1.95 1.62} message] $message
} -result {1 {VDD_MIN 1.95 V must be below VDD_MAX 1.62 V}}

test window-6.8 {a missing specification file is refused by name} -body {
    join [eldref limits $work/absent.yaml -o $work/absent.limits.toml]
} -match regexp -result {^1 eldref: build/test/window/absent\.yaml:\d+: cannot read}

test window-6.9 {refused runs write no limits} -body {
    file exists $work/absent.limits.toml
} -result 0

test window-6.10 {limits without a spec prints the usage with status 2} -body {
    lassign [eldref limits] status message
    list $status [string match "*bin/eldref limits SPEC \\\[-o FILE\\\]*" $message]
} -result {2 1}

# line and temp benches of a window

proc listed_supplies {path} {
    if {![regexp -line {^set supplies = \( ([^)]*) \)$} [slurp $path] -> supplies]} {
        error "$path lists no supplies"
    }
    return $supplies
}

proc listed_temperatures {path} {
    if {![regexp -line {^set temperatures = \( ([^)]*) \)$} [slurp $path] -> temperatures]} {
        error "$path lists no temperatures"
    }
    return $temperatures
}

test window-7.1 {the default line bench lists twelve supplies from 1.4 V to 1.95 V} -body {
    listed_supplies benches/line.sp
} -result {1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95}

test window-7.2 {the second window's line bench lists its own twelve supplies} -body {
    eldref::window::benches [eldref::spec::read spec/eldref_bgr_1v62_1v95.yaml] benches $work/benches
    listed_supplies $work/benches/line.sp
} -result {1.62 1.65 1.68 1.71 1.74 1.77 1.8 1.83 1.86 1.89 1.92 1.95}

test window-7.3.1 {the default temp bench lists -40 C to 125 C in steps of 5 C} -body {
    set temperatures [listed_temperatures benches/temp.sp]
    list [llength $temperatures] [lindex $temperatures 0] [lindex $temperatures end] \
        [expr {$temperatures eq [eldref::window::temperatures -40 125]}]
} -result {34 -40 125 1}

test window-7.3.2 {a window of 0 to 100 C lists its own range in steps of 5 C} -body {
    set spec [dict merge [eldref::spec::read spec/eldref_bgr.yaml] {temp_min 0.0 temp_max 100.0}]
    eldref::window::benches $spec benches $work/benches_0_100
    listed_temperatures $work/benches_0_100/temp.sp
} -result {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100}

test window-7.3.3 {a window of 0 to 87 C ends at 87 C after a step of 2 C} -body {
    set spec [dict merge [eldref::spec::read spec/eldref_bgr.yaml] {temp_min 0.0 temp_max 87.0}]
    eldref::window::benches $spec benches $work/benches_0_87
    lrange [listed_temperatures $work/benches_0_87/temp.sp] end-2 end
} -result {80 85 87}

test window-7.3.4 {a range 1 mC past a step keeps that step and adds the top} -body {
    lrange [eldref::window::temperatures -40 85.001] end-2 end
} -result {80 85 85.001}

test window-7.3.5 {no bench divides by a typed range, since the deck takes it from its list} -body {
    string match {*/ 165 *} [slurp benches/temp.sp]
} -result 0

test window-7.3.6 {an empty, reversed or garbled range is refused} -body {
    list [catch {eldref::window::temperatures 27 27}] [catch {eldref::window::temperatures 125 -40}] \
        [catch {eldref::window::temperatures -40 hot}] [catch {eldref::window::temperatures nan 125}]
} -result {1 1 1 1}

test window-7.3.7 {a temp template without the default temperatures is refused by its path} -body {
    file mkdir $work/garbled_temp
    file copy -force benches/line.sp $work/garbled_temp/line.sp
    set channel [open $work/garbled_temp/temp.sp w]
    puts -nonewline $channel [string map {{ 120 125 )} { 120 124 )}} [slurp benches/temp.sp]]
    close $channel
    eldref::window::benches [eldref::spec::read spec/eldref_bgr_1v62_1v95.yaml] $work/garbled_temp $work/garbled_temp_out
} -returnCodes error -match glob -result {*garbled_temp/temp.sp holds no 'set temperatures = ( -40 -35 *120 125 )'*}

test window-7.4 {a line template without the default supplies is refused by its path} -body {
    file mkdir $work/garbled
    set text [slurp benches/line.sp]
    set channel [open $work/garbled/line.sp w]
    puts -nonewline $channel [string map {{ 1.9 1.95 )} { 1.9 1.96 )}} $text]
    close $channel
    file copy -force benches/temp.sp $work/garbled/temp.sp
    eldref::window::benches [eldref::spec::read spec/eldref_bgr_1v62_1v95.yaml] $work/garbled $work/garbled_out
} -returnCodes error -match glob -result {*garbled/line.sp holds no 'set supplies = ( 1.4 1.45 *1.9 1.95 )'*}

test window-7.5 {the default window's written line bench is the template itself} -body {
    eldref::window::benches [eldref::spec::read spec/eldref_bgr.yaml] benches $work/default_benches
    expr {[slurp $work/default_benches/line.sp] eq [slurp benches/line.sp]}
} -result 1

# Windows whose eleven steps have no exact six-digit value. With its step printed by %g, the
# dc sweep of 1.5 to 1.95 V stopped at 1.909 V.
set uneven {window_1v5_1v95 window_1v43_1v9}
foreach window $uneven {
    eldref::window::benches [eldref::spec::read $cases/$window.yaml] benches $work/$window/benches
}

test window-7.6 {1.5 to 1.95 V lists twelve supplies that end at 1.95 V} -body {
    set supplies [listed_supplies $work/window_1v5_1v95/benches/line.sp]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies end]
} -result {12 1.5 1.95}

test window-7.7 {1.43 to 1.9 V lists twelve supplies that end at 1.9 V} -body {
    set supplies [listed_supplies $work/window_1v43_1v9/benches/line.sp]
    list [llength $supplies] [lindex $supplies 0] [lindex $supplies end]
} -result {12 1.43 1.9}

test window-7.8 {the listed supplies rise in even steps within 10 uV} -body {
    set result {}
    foreach window $uneven {
        set supplies [listed_supplies $work/$window/benches/line.sp]
        set step [expr {([lindex $supplies end] - [lindex $supplies 0]) / 11.0}]
        set worst 0
        foreach low [lrange $supplies 0 end-1] high [lrange $supplies 1 end] {
            set worst [expr {max($worst, abs($high - $low - $step))}]
        }
        lappend result $window [expr {$worst < 1e-5}]
    }
    return $result
} -result {window_1v5_1v95 1 window_1v43_1v9 1}

# The written decks run on the stand-in core, with VREF moving 0.039 mV over each window.
# Each run prints its last VDD and ngspice's own reading of the top supply with 17 digits,
# which are equal only if the last point is the top supply exactly.
proc window_top {window} {
    global cases
    dict get [yaml::yaml2dict -file $cases/$window.yaml] supply max_v
}

set line_runs {}
foreach window $uneven {
    set spec [eldref::spec::read $cases/$window.yaml]
    set slope [expr {0.039e-3 / ([dict get $spec vdd_max] - [dict get $spec vdd_min])}]
    set core [string map [list @LEVEL@ 0.6 @TEMPCO@ 0 @LINE@ $slope @DRIFT@ 0] [slurp tests/cases/bench/standin.spice]]
    set channel [open $work/$window/standin.spice w]
    puts -nonewline $channel $core
    close $channel

    set lines [split [slurp $work/$window/benches/line.sp] \n]
    set deck [join [list [lindex $lines 0] ".temp 27" ".param vdd=1.8" \
        ".include [file normalize $work/$window/standin.spice]" {*}[lrange $lines 1 end]] \n]
    set probe [join [list "set numdgt = 17" "let last_vdd = vdd_point\[length(vdd_point) - 1\]" \
        "let top_vdd = [window_top $window]" "print last_vdd top_vdd" .endc] \n]
    if {[string first \n.endc $deck] < 0} {
        error "$work/$window/benches/line.sp has no .endc"
    }
    dict set line_runs $window [string map [list \n.endc \n$probe] $deck]
}
if {[catch {eldref::ngspice::run_all $work/line_runs $line_runs} line_logs]} {
    set line_failure $line_logs
    set line_logs {}
}

proc line_log {window} {
    global line_logs line_failure
    if {![dict exists $line_logs $window]} {
        error "no stand-in run of $window: $line_failure"
    }
    dict get $line_logs $window
}

proc printed {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "no $name in the log"
    }
    return $value
}

foreach {number window top} {9 window_1v5_1v95 1.95 10 window_1v43_1v9 1.9} {
    test window-7.$number.1 "the last point of $window is its top supply exactly" -body {
        set log [line_log $window]
        set last [printed $log last_vdd]
        list [expr {$last eq [printed $log top_vdd]}] [expr {abs($last - $top) < 1e-12}]
    } -result {1 1}

    test window-7.$number.2 "$window prints a line figure of 0.039 mV" -body {
        printed [line_log $window] dvref_mv
    } -result 0.039
}

# The written temp deck of 0 to 87 C runs on the stand-in with VREF rising 0.1 mV/C from 0.6 V
# at 27 C, so the last point reads 0.606 V only if it ran at 87 C, and tc is 166.667 ppm/C.
set lines [split [slurp $work/benches_0_87/temp.sp] \n]
set core [string map {@LEVEL@ 0.6 @TEMPCO@ 1e-4 @LINE@ 0 @DRIFT@ 0} [slurp tests/cases/bench/standin.spice]]
set channel [open $work/benches_0_87/standin.spice w]
puts -nonewline $channel $core
close $channel
set deck [join [list [lindex $lines 0] ".temp 27" ".param vdd=1.8" \
    ".include [file normalize $work/benches_0_87/standin.spice]" {*}[lrange $lines 1 end]] \n]
set probe [join [list "let last_temp = temp_point\[count - 1\]" "let last_vref = vref_point\[count - 1\]" \
    {echo "count = $&count"} {echo "last_temp = $&last_temp"} {echo "last_vref = $&last_vref"} .endc] \n]
if {[catch {eldref::ngspice::run_all $work/temp_runs [dict create range_0_87 [string map [list \n.endc \n$probe] $deck]]} temp_logs]} {
    set temp_failure $temp_logs
    set temp_logs {}
}

test window-7.11 {the temp deck of 0 to 87 C runs 19 points, the last at 87 C, and divides by 87 C} -body {
    if {![dict exists $temp_logs range_0_87]} {
        error "no stand-in run of the 0 to 87 C deck: $temp_failure"
    }
    set log [dict get $temp_logs range_0_87]
    list [printed $log count] [printed $log last_temp] [format %.6f [printed $log last_vref]] \
        [format %.3f [printed $log tc_ppm]]
} -result {19 87 0.606000 166.667}

# sign-off configuration

# as_printed of a bench, read from the [[bench]] block that names it
proc as_printed {text bench} {
    foreach block [lrange [split [string map {[[ \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$bench\"\$" $block]} {
            if {![regexp -line {^as_printed\s*=(.*)$} $block -> value]} {
                return {}
            }
            return [lindex [eldref::window::value $value] 0]
        }
    }
    error "no bench $bench"
}

test window-8.1 {the default configuration lists dvref_mv under the line bench's as_printed} -body {
    as_printed [slurp signoff/eldref_bgr.toml] line
} -result dvref_mv

test window-8.2 {the written configuration of 1.5 to 1.95 V lists dvref_mv too} -body {
    set run [eldref window $cases/window_1v5_1v95.yaml]
    set text [slurp build/window_1v5_1v95/window_1v5_1v95.toml]
    list {*}$run [as_printed $text line] [as_printed $text supply] [as_printed $text temp]
} -result {0 {} dvref_mv {idd_pd_ua vref_pd_mv} {}}

test window-8.3 {the written configuration names its benches and limits under build/NAME} -body {
    set text [slurp build/window_1v5_1v95/window_1v5_1v95.toml]
    list [lindex [split $text \n] 0] [regexp -all -line {^(include|deck) = "build/window_1v5_1v95/} $text]
} -result {{# written by bin/eldref window from tests/cases/spec/window_1v5_1v95.yaml} 3}

test window-8.4 {the committed second configuration is what the writer gives} -body {
    expr {[eldref::window::configuration eldref_bgr_1v62_1v95 signoff/eldref_bgr_1v62_1v95.limits.toml \
        build/eldref_bgr_1v62_1v95 spec/eldref_bgr_1v62_1v95.yaml] eq [slurp signoff/eldref_bgr_1v62_1v95.toml]}
} -result 1

test window-8.5 {a bench without as_printed reads as none, and an unknown bench is an error} -body {
    set text [slurp signoff/eldref_bgr.toml]
    list [as_printed $text dc] [catch {as_printed $text nokit_bench}]
} -result {{} 1}

# the cells of a configuration, from [library] and every [[cell]]
proc cells {text} {
    if {![regexp -line {^cells\s*=(.*)$} $text -> value]} {
        error "no cells in \[library\]"
    }
    set result [list cells [lindex [eldref::window::value $value] 0]]
    foreach block [lrange [split [string map {[[ \x01} $text] \x01] 1 end] {
        if {![string match {cell]]*} $block]} {
            continue
        }
        set keys {}
        foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=(.*)$} $block] {
            dict set keys $key [lindex [eldref::window::value $value] 0]
        }
        lappend result [dict get $keys name] [dict remove $keys name]
    }
    return $result
}

test window-8.6 {the committed default configuration names the cells, layouts and ports that the writer gives} -body {
    set written [cells [eldref::window::configuration eldref_bgr signoff/eldref_bgr.limits.toml build/eldref_bgr \
        spec/eldref_bgr.yaml]]
    set committed [cells [slurp signoff/eldref_bgr.toml]]
    list [expr {$written eq $committed}] [dict get $committed cells]
} -result {1 {eldref_pnp_array eldref_res_array eldref_opamp eldref_mirror eldref_startup eldref_cap_cc eldref_cap_co eldref_bgr}}

test window-8.7 {a cell's ports are compared, so a cell with its ports swapped differs} -body {
    set text [string map {{ports = "MG VDD"} {ports = "VDD MG"}} [slurp signoff/eldref_bgr.toml]]
    expr {[cells $text] eq [cells [slurp signoff/eldref_bgr.toml]]}
} -result 0

cleanupTests
