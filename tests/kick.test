package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/kick
file delete -force $work
file mkdir $work
set netlist [file normalize build/eldref_bgr/netlist/eldref_bgr.spice]

# kick devices by their kit device inside each instance
set devices {
    mkm m.xdut.xsu.xmkm.msky130_fd_pr__nfet_01v8
    mkc m.xdut.xsu.xmkc.msky130_fd_pr__nfet_01v8
    mko m.xdut.xop.xmko.msky130_fd_pr__nfet_01v8
}

# running point from a power-up transient, as in the psrr bench
proc deck {process temperature supply} {
    global netlist devices
    set lines [list "* kick devices at $process, $temperature C and $supply V" \
        ".lib [eldref::ngspice::library] $process" ".temp $temperature" ".include $netlist" \
        "vdd vdd 0 $supply" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control "option method=gear" "optran 0 0 0 0.5u 100u 10u" op \
        {let vref_v = v(vref)} {echo "vref_v = $&vref_v"}]
    dict for {name device} $devices {
        lappend lines "let ${name}_na = @$device\[id\] * 1e9" "echo \"${name}_na = \$&${name}_na\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

set points {ff_hot {ff 125 1.95} fs_hot {fs 125 1.95} tt {tt 27 1.8}}
set runs {}
dict for {name point} $points {
    dict set runs $name [deck {*}$point]
}
if {[catch {eldref::ngspice::run_all $work $runs} logs]} {
    set failure $logs
    set logs {}
}

proc figures {name} {
    global logs failure devices
    if {![dict exists $logs $name]} {
        error "no run $name: $failure"
    }
    eldref::ngspice::figures [dict get $logs $name] [list vref_v {*}[lmap {key device} $devices {set key ${key}_na}]]
}

# Once the core runs, every kick device must carry below 1 nA, because its drain is MG, CG or
# the opamp's mirror node and any current there moves VREF.
set number 0
dict for {name point} $points {
    test kick-1.[incr number] "the kick devices carry below 1 nA once the core runs at [join $point {, }]" -body {
        set values [figures $name]
        set vref [dict get $values vref_v]
        set worst 0
        dict for {key value} $values {
            if {$key ne "vref_v"} {
                set worst [expr {max($worst, abs($value))}]
            }
        }
        list [expr {$vref > 0.57 && $vref < 0.63}] [expr {$worst < 1}]
    } -result {1 1}
}

cleanupTests
