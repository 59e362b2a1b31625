set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set folder build/studies/loop_step
file mkdir $folder

# a current source into MG, in a copy of the schematic netlist
set channel [open build/eldref_bgr/netlist/eldref_bgr.spice r]
set text [read $channel]
close $channel
if {[regsub -line -nocase {^(\.subckt eldref_bgr .*)$} $text "\\1\nIINJ VSS MG DC 0" text] != 1} {
    error "build/eldref_bgr/netlist/eldref_bgr.spice holds no eldref_bgr"
}
set channel [open $folder/eldref_bgr_step.spice w]
puts $channel $text
close $channel

# 20 nA into MG at 150 us, once the ramp has settled
set runs {}
foreach {corner vdd temperature} {tt 1.8 27 sf 1.4 -40 fs 1.4 125} {
    dict set runs $corner [join [list "* step of 20 nA into MG at $corner" \
        ".lib [eldref::ngspice::library] $corner" ".temp $temperature" \
        ".include [file normalize $folder/eldref_bgr_step.spice]" \
        "vdd vdd 0 pwl(0 0 10u $vdd)" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control {alter @i.xdut.iinj[pwl] = [ 0 0 150u 0 150.01u 20n ]} "tran 0.02u 250u uic" \
        "meas tran before find v(xdut.mg) at=149u" "meas tran peak max v(xdut.mg) from=150u to=250u" \
        "meas tran after find v(xdut.mg) at=249u" \
        {let overshoot = (peak - after) / (after - before) * 100} {echo "overshoot_pct = $&overshoot"} \
        .endc .end] \n]\n
}
set logs [eldref::ngspice::run_all $folder/runs $runs]
dict for {corner log} $logs {
    puts "$corner: [format "overshoot %.2f%%" [dict get [eldref::ngspice::figures $log overshoot_pct] overshoot_pct]]"
}
