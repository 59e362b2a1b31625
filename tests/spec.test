package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref
set cases tests/cases/spec
set work build/test/spec
file delete -force $work
file mkdir $work

proc mismatches {spec expected} {
    set result {}
    dict for {key value} $expected {
        set given [dict get $spec $key]
        if {[string is double -strict $value]} {
            set same [expr {abs($given - $value) <= 1e-9 * abs($value)}]
        } else {
            set same [expr {$given eq $value}]
        }
        if {!$same} {
            lappend result $key $given
        }
    }
    return $result
}

# the default specification with some of its lines replaced
proc variant {name args} {
    set channel [open spec/eldref_bgr.yaml r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "variant $name: no line matches $pattern"
        }
    }
    set path $::work/$name.yaml
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# accepted windows

test spec-1.1 {default window reads with volts, C and amperes} -body {
    mismatches [eldref::spec::read spec/eldref_bgr.yaml] {
        name eldref_bgr kit sky130A vdd_min 1.4 vdd_max 1.95 temp_min -40 temp_max 125
        vref 0.6 pnp_current 1.5e-6 budget_current 25e-6 n 8
        resistor res_high_po device sky130_fd_pr__res_high_po_0p69 file spec/eldref_bgr.yaml
    }
} -result {}

test spec-1.2 {second window reads with everything but its name and min_v equal} -body {
    mismatches [eldref::spec::read spec/eldref_bgr_1v62_1v95.yaml] {
        name eldref_bgr_1v62_1v95 kit sky130A vdd_min 1.62 vdd_max 1.95 temp_min -40 temp_max 125
        vref 0.6 pnp_current 1.5e-6 budget_current 25e-6 n 8
        resistor res_high_po device sky130_fd_pr__res_high_po_0p69 file spec/eldref_bgr_1v62_1v95.yaml
    }
} -result {}

test spec-1.3 {the reader returns exactly the documented keys} -body {
    lsort [dict keys [eldref::spec::read spec/eldref_bgr.yaml]]
} -result {budget_current device file kit n name pnp_current resistor temp_max temp_min vdd_max vdd_min vref}

test spec-1.4 {1.2 to 1.6 V reads, its headroom is judged by the sizing step} -body {
    mismatches [eldref::spec::read $cases/window_1v2_1v6.yaml] {
        name window_1v2_1v6 vdd_min 1.2 vdd_max 1.6
    }
} -result {}

test spec-1.5 {res_xhigh_po maps to its 0p69 device} -body {
    set spec [eldref::spec::read [variant xhigh {^resistor: .*} {resistor: res_xhigh_po}]]
    dict get $spec device
} -result sky130_fd_pr__res_xhigh_po_0p69

# refused case files

test spec-2.1 {1.96 V is refused at its line, naming the 1.95 V model limit} -body {
    eldref::spec::read $cases/window_1v62_1v96.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/window_1v62_1v96\.yaml:5: supply\.max_v 1\.96 V .*1\.8 V devices are modelled only up to 1\.95 V}

test spec-2.2 {missing key reported at the line of its section} -body {
    eldref::spec::read $cases/missing_key.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/missing_key\.yaml:3: missing key supply\.min_v$}

test spec-2.3 {a word where a number belongs} -body {
    eldref::spec::read $cases/wrong_type.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/wrong_type\.yaml:12: current\.budget_ua must be a number, not twenty$}

test spec-2.4 {n = 1 gives no PTAT voltage} -body {
    eldref::spec::read $cases/n_1.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/n_1\.yaml:13: n = 1 gives no PTAT voltage}

test spec-2.5 {unknown kit} -body {
    eldref::spec::read $cases/unknown_kit.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/unknown_kit\.yaml:2: kit nokit is not a kit this tool sizes for, only sky130A$}

test spec-2.6 {unknown extra key} -body {
    eldref::spec::read $cases/unknown_key.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/unknown_key\.yaml:6: unknown key supply\.nominal_v$}

test spec-2.7 {garbled file that is not YAML} -body {
    eldref::spec::read $cases/garbled.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/garbled\.yaml:1: not YAML}

test spec-2.8 {missing file} -body {
    eldref::spec::read $cases/absent.yaml
} -returnCodes error -match regexp -result {^tests/cases/spec/absent\.yaml:1: cannot read .*no such file}

test spec-2.9 {a garbled file leaves the reader able to read the next one} -body {
    catch {eldref::spec::read $cases/garbled.yaml}
    dict get [eldref::spec::read spec/eldref_bgr.yaml] vdd_min
} -result 1.4

# limits and rules

test spec-3.1 {exactly 1.95 V is accepted} -body {
    dict get [eldref::spec::read [variant max_1v95 {^  max_v: .*} {  max_v: 1.95}]] vdd_max
} -result 1.95

test spec-3.2 {1.951 V is refused} -body {
    eldref::spec::read [variant max_1v951 {^  max_v: .*} {  max_v: 1.951}]
} -returnCodes error -match regexp -result {:5: supply\.max_v 1\.951 V is above 1\.95 V}

test spec-3.3 {n = 9 cannot be placed in the 5 x 5 PNP array} -body {
    eldref::spec::read [variant n_9 {^n: .*} {n: 9}]
} -returnCodes error -match regexp -result {:13: n = 9 .*5 x 5 array}

test spec-3.4 {n must be whole} -body {
    eldref::spec::read [variant n_8p5 {^n: .*} {n: 8.5}]
} -returnCodes error -match regexp -result {:13: n must be a whole number}

test spec-3.5 {min_v must be below max_v} -body {
    eldref::spec::read [variant reversed {^  min_v: .*} {  min_v: 1.95}]
} -returnCodes error -match regexp -result {:4: supply\.min_v 1\.95 V must be below supply\.max_v}

test spec-3.6 {min_v must be above 0 V} -body {
    eldref::spec::read [variant min_0 {^  min_v: .*} {  min_v: 0}]
} -returnCodes error -match regexp -result {:4: supply\.min_v 0 V must be above 0 V}

test spec-3.7 {min_c must be below max_c} -body {
    eldref::spec::read [variant cold {^  max_c: .*} {  max_c: -40}]
} -returnCodes error -match regexp -result {:7: temperature\.min_c -40 C must be below temperature\.max_c}

test spec-3.8 {vref_v, pnp_ua and budget_ua must be above 0} -body {
    set result {}
    foreach {key line} {vref_v 9 pnp_ua 11 budget_ua 12} {
        set path [variant zero_$key "^(\\s*)$key: .*" "\\1$key: 0"]
        catch {eldref::spec::read $path} message
        lappend result [regexp ":$line: \[a-z.\]*$key 0 .*must be above 0" $message]
    }
    set result
} -result {1 1 1}

test spec-3.9 {resistor outside the two poly kinds} -body {
    eldref::spec::read [variant poly {^resistor: .*} {resistor: res_generic_po}]
} -returnCodes error -match regexp -result {:14: resistor res_generic_po must be one of res_high_po or res_xhigh_po$}

test spec-3.10 {a key given twice is refused at its second line} -body {
    eldref::spec::read [variant twice {^vref_v: .*} "vref_v: 0.6\nvref_v: 0.55"]
} -returnCodes error -match regexp -result {:10: vref_v given again, first on line 9$}

test spec-3.11 {a bare yes or no is refused, not read as 1 or 0} -body {
    eldref::spec::read [variant boolean {^name: .*} {name: no}]
} -returnCodes error -match regexp -result {:1: name reads as a YAML true or false}

test spec-3.12 {a key with no value} -body {
    eldref::spec::read [variant empty {^vref_v: .*} {vref_v:}]
} -returnCodes error -match regexp -result {:9: vref_v has no value$}

test spec-3.13 {a section given as a single value} -body {
    eldref::spec::read [variant flat {^supply:\n.*\n.*} {supply: 1.8}]
} -returnCodes error -match regexp -result {:3: supply must be a section holding min_v and max_v$}

test spec-3.14 {a file holding a list, not a mapping} -body {
    set path $work/list.yaml
    set channel [open $path w]
    puts $channel "- eldref_bgr\n- sky130A"
    close $channel
    eldref::spec::read $path
} -returnCodes error -match regexp -result {:1: not a YAML mapping}

cleanupTests
