proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require eldref} message]} {
    fail $message
}

# initial states
# Each state holds its nodes of eldref_bgr from the start of the supply ramp to its end,
# so the block meets the full supply in that state. A level of vdd follows the ramp.
set states {
    ramp         {}
    internal_vdd {MG vdd CG vdd NB vdd VA vdd VB vdd VREF vdd EREF vdd S vdd S1 vdd KICK vdd CS vdd TB vdd}
    output_high  {MG vdd}
    output_low   {MG 0}
    zero_current {MG vdd CG vdd NB 0 VA 0 VB 0 VREF 0}
    false_low    {VA 0.16 VB 0.16 VREF 0.08}
    false_mid    {VA 0.59 VREF 0.3}
    high         {VB vdd VREF vdd}
    pd_release   {}
}
set ramp_us 10
set pd_release_us 20
set stop_us 200

# arguments
set low 0.57
set high 0.63
set only {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -window {
            set arguments [lassign $arguments low high]
            if {![string is double -strict $low] || ![string is double -strict $high] || !($low < $high)} {
                fail "-window takes two voltages, low then high"
            }
        }
        -state {
            set arguments [lassign $arguments name]
            if {![dict exists $states $name]} {
                fail "no state '$name'; the states are [dict keys $states]"
            }
            lappend only $name
        }
        default {
            fail "unknown option '$option'; the options are -window LOW HIGH and -state NAME"
        }
    }
}
if {[llength $only] > 0} {
    set states [dict filter $states script {name holds} {expr {$name in $only}}]
}

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; signoff runs this script as a command bench"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]

# held nodes
# Each net is found by reading the netlist under test, in eldref_bgr itself or inside one of
# its cells, such as S in the start-up cell XSU. A flat netlist that labels the nets at the
# top of eldref_bgr gives them there.
set connections {vdd 0 vref pd}
set held {}
dict for {state holds} $states {
    dict for {name level} $holds {
        if {$name ni $held} {
            lappend held $name
        }
    }
}
if {[catch {
    set lines [eldref::ngspice::netlist_lines $env(SIGNOFF_NETLIST)]
    foreach name [concat $held VA EREF] {
        dict set nodes $name [eldref::ngspice::node_path $lines eldref_bgr xdut $connections $name]
    }
} message]} {
    fail "$message, in $env(SIGNOFF_NETLIST)"
}
set probes [list v(vref) v([dict get $nodes VA]) v([dict get $nodes EREF])]

# hold sources, one for each node that any state holds
set sources {}
foreach name $held {
    set tag [string tolower $name]
    set net [dict get $nodes $name]
    lappend sources "venable_$tag enable_$tag 0 0" "vlevel_$tag level_$tag 0 0" "vfollow_$tag follow_$tag 0 0" \
        "bhold_$tag $net 0 i = 10m * v(hold) * v(enable_$tag) * (v($net) - v(level_$tag) - v(follow_$tag) * v(vdd))"
}

# one transient a state, all in one deck
set control {}
dict for {state holds} $states {
    lappend control "* $state"
    foreach name $held {
        set tag [string tolower $name]
        set enable 0
        set level 0
        set follow 0
        if {[dict exists $holds $name]} {
            set enable 1
            set value [dict get $holds $name]
            if {$value eq "vdd"} {
                set follow 1
            } else {
                set level $value
            }
        }
        lappend control "alter @venable_$tag\[dc\] = $enable" "alter @vlevel_$tag\[dc\] = $level" \
            "alter @vfollow_$tag\[dc\] = $follow"
    }
    lappend control "alter @venable_pd\[dc\] = [expr {$state eq "pd_release"}]" \
        "tran 0.1u ${stop_us}u uic" \
        "wrdata $state.data [join $probes]" \
        "destroy all"
}

set deck [file join $folder startup.sp]
set channel [open $deck w]
puts $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $env(SIGNOFF_NETLIST) \
        @RAMP@ ${ramp_us}u @RELEASE@ ${pd_release_us}u @SOURCES@ [join $sources \n] \
        @CONTROL@ [join $control \n] @CONNECTIONS@ [join $connections]] {* eldref_bgr start-up from each initial state
.include @HEADER@
.include @CELLS@
vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
xdut @CONNECTIONS@ eldref_bgr
cl vref 0 1p

* holds, released at the end of the ramp
vhold hold 0 pwl(0 1 @RAMP@ 1 '@RAMP@ + 0.1u' 0)
@SOURCES@

* power-down, released after the supply has settled
vpdhold pdhold 0 pwl(0 1 @RELEASE@ 1 '@RELEASE@ + 0.1u' 0)
venable_pd enable_pd 0 0
bpd pd 0 v = v(vdd) * v(pdhold) * v(enable_pd)

.control
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end}]
close $channel

# simulation
cd $folder
set log [file join $folder startup.log]
set status [catch {exec ngspice -b $deck >& $log}]
set channel [open $log r]
set output [read $channel]
close $channel
set problem [eldref::ngspice::problem [expr {$status ? "ngspice exited with an error" : 0}] $output]
if {$problem ne ""} {
    fail "$problem, see $log"
}

# figures
dict for {state holds} $states {
    if {[catch {eldref::ngspice::columns [file join $folder $state.data] [concat time $probes]} data]} {
        fail $data
    }
    if {[catch {eldref::settle::measure [dict get $data time] [dict get $data v(vref)] $low $high} result]} {
        fail "state $state: $result"
    }
    set final [format %.4f [dict get $result final_v]]
    if {[dict get $result inside]} {
        puts "# $state: VREF ends at $final V"
    } else {
        puts "# $state: VREF ends at $final V, outside $low V to $high V, so the state counts as unsettled"
    }
    puts "settle_us = [format %.3f [dict get $result settle_us]]"
    puts "vref_peak_v = [format %.4f [dict get $result peak_v]]"
    if {$state eq "ramp"} {
        lassign $probes -> va eref
        set margin [expr {1000 * ([lindex [dict get $data $va] end] - [lindex [dict get $data $eref] end])}]
        puts "release_margin_mv = [format %.1f $margin]"
    }
}
