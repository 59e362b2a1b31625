set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set netlist build/eldref_bgr/netlist/eldref_bgr.spice
set folder build/studies/noise
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option value]
    if {$value eq ""} {
        error "option '$option' needs a value"
    }
    switch -- $option {
        -netlist {set netlist $value}
        -folder {set folder $value}
        default {error "unknown option '$option'; the options are -netlist PATH and -folder PATH"}
    }
}
file mkdir $folder

# groups of devices, by subcircuit instance and name
set groups {
    "opamp input pair" xop {MIN1 MIN2}
    "fold sources" xop {MF1 MF2}
    "fold cascodes" xop {MFC1 MFC2}
    "NMOS mirror" xop {MNM1 MNM2 MNC1 MNC2}
    "opamp tail and cascode biases" xop {MT MPPC MNPC MPNC MNNC}
    "core mirror legs" xmir {MA MB M4 MCA MCB MC4}
    "bias leg" xmir {ML MCL MNB MNCG MPCG}
    "PNPs" xpnp *
    "resistors" xres *
    "start-up" xsu {MRA* MTA* MTB MST MS1 MS2 MSP* MV1P MV1N MN1P MN2P MN1N MN2N MKM MKC}
    "opamp start-up" xop {MKO}
    "power-down" xsu {MPDI MNDI MPDM MPDC MNDN MNDV}
}

set scopes [lsort -unique [lmap {name inside patterns} $groups {set inside}]]

# instance names as the netlist spells them
set channel [open $netlist r]
set text [read $channel]
close $channel
if {![regexp -line -nocase {^\.subckt eldref_bgr } $text]} {
    error "$netlist holds no eldref_bgr"
}
set spelling {}
foreach line [split $text \n] {
    set first [lindex [regexp -inline {^\S+} $line] 0]
    if {[string match -nocase x* $first]} {
        dict set spelling [string tolower $first] [string range $first 1 end]
    }
}

# The densities are asked for squared, so that the contributions add. A single point at 1 kHz
# with a summary at every point gives one vector for each noise source of each device.
set deck [join [list "* eldref_bgr noise contributions at 1 kHz" \
    ".lib [eldref::ngspice::library] tt" ".temp 27" ".include [file normalize $netlist]" \
    "vdd vdd 0 1.8" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
    .control "set sqrnoise" "option method=gear" "optran 0 0 0 0.5u 100u 10u" "option keepopinfo" \
    {alter @vdd[acmag] = 1} "noise v(vref) vdd lin 1 1k 1k 1" \
    "print all" "let vref_op = op1.v(vref)" {echo "vref_op = $&vref_op"} .endc .end] \n]\n
set log [dict get [eldref::ngspice::run_all $folder/runs [dict create tt $deck] 1] tt]
set figures [eldref::ngspice::figures $log {vref_op onoise_spectrum}]
set vref [dict get $figures vref_op]
set total [dict get $figures onoise_spectrum]
if {$vref < 0.57 || $vref > 0.63} {
    error "VREF is $vref V at the noise operating point, not the running state"
}
if {!($total > 0)} {
    error "the output noise density is $total V^2/Hz"
}

# Each source vector ends in the name of its source, and each device also has a vector of its
# own sum, which is skipped here and checked against its sources below.
set sources {}
set sums {}
foreach {line name value} [regexp -all -line -inline {^(onoise[._][mqr]\.\S+) = (\S+)$} $log] {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "noise vector $name is '$value'"
    }
    if {[regexp {^(onoise[._][mqr]\.\S+)[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|ib|ic|rb|rc|re|thermal)$} \
            $name -> sum kind]} {
        lappend sources $sum $kind $value
    } else {
        dict set sums $name $value
    }
}
if {[llength $sources] == 0} {
    error "ngspice wrote no noise contribution of any device"
}

proc accumulate {name key value} {
    upvar 1 $name table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# sources by device
set found {}
set power {}
set flicker {}
set added 0.0
foreach {sum kind value} $sources {
    if {$value < -1e-30} {
        error "$sum gives negative $kind noise, $value V^2/Hz"
    }
    if {![dict exists $sums $sum]} {
        error "noise source $sum.$kind has no device sum"
    }
    accumulate found $sum $value
    if {![regexp {^onoise[._][mqr]\.xdut\.(.+)\.(m|q|x0\.r)[^.]+$} $sum -> path]} {
        error "cannot name the device of $sum"
    }
    set parts [split $path .]
    if {[lindex $parts 0] in $scopes} {
        set scope [lindex $parts 0]
        set instance [lindex $parts 1]
    } else {
        set scope {}
        set instance [lindex $parts 0]
    }
    if {[llength $parts] != ($scope eq "" ? 1 : 2) || ![dict exists $spelling $instance]} {
        error "$sum is no device of the netlist"
    }
    set device [dict get $spelling $instance]
    if {$scope in {xpnp xres}} {
        regsub {_\d+$} $device {} device
    }
    set group {}
    foreach {name inside patterns} $groups {
        if {$scope ne $inside} {
            continue
        }
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                set group $name
            }
        }
    }
    if {$group eq ""} {
        error "[string trim "$scope $device"] belongs to no group"
    }
    set key [list $group [string trim "$scope $device"]]
    accumulate power $key $value
    accumulate flicker $group [expr {$kind eq "1overf" ? $value : 0.0}]
    set added [expr {$added + $value}]
}
dict for {sum value} $sums {
    if {![dict exists $found $sum] || abs([dict get $found $sum] - $value) > 1e-4 * $total} {
        error "the sources of $sum do not add up to its sum of $value V^2/Hz"
    }
}
if {abs($added - $total) > 1e-3 * $total} {
    error "the devices add up to $added V^2/Hz against the total of $total V^2/Hz"
}

# table
proc density {value} {
    format %.3f [expr {sqrt($value) * 1e6}]
}
proc share {value total} {
    if {$total <= 0} {
        return -
    }
    format %.1f%% [expr {100.0 * $value / $total}]
}
set group_power {}
dict for {key value} $power {
    accumulate group_power [lindex $key 0] $value
}
puts "VREF noise at 1 kHz, tt, 27 C, 1.8 V: [density $total] uV/rtHz, VREF [format %.4f $vref] V"
puts "the devices add up to [density $added] uV/rtHz"
puts [format "%-34s %8s %7s %8s" "group, device" uV/rtHz power flicker]
foreach {group value} [lsort -stride 2 -index 1 -real -decreasing $group_power] {
    puts [format "%-34s %8s %7s %8s" $group [density $value] [share $value $total] [share [dict get $flicker $group] $value]]
    set members [dict filter $power script {key member} {expr {[lindex $key 0] eq $group}}]
    foreach {key member} [lsort -stride 2 -index 1 -real -decreasing $members] {
        if {$member >= 0.01 * $total} {
            puts [format "  %-32s %8s %7s" [lindex $key 1] [density $member] [share $member $total]]
        }
    }
}
