proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require eldref} message]} {
    fail $message
}

# options
set schematic ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -schematic {
            if {[llength $arguments] == 0} {
                fail "-schematic takes the schematic netlist of eldref_bgr"
            }
            set arguments [lassign $arguments schematic]
        }
        default {
            fail "unknown option '$option'; the option is -schematic NETLIST"
        }
    }
}
if {$schematic eq ""} {
    fail "-schematic must name the schematic netlist, whose gates on MG the cut must match"
}
foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; signoff runs this script as a command bench"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]

# the cut
# Every gate on MG moves to MG_LOAD, the opamp's own fold and cascode-bias gates to
# MG_OPAMP_LOAD, while the drains on MG stay. The gates on VB, the opamp's INP, move the
# same way so that an offset source can sit in front of them.
set nets {MG VB}
if {[catch {
    lassign [eldref::loop::cut [eldref::ngspice::netlist_lines $env(SIGNOFF_NETLIST)] \
        eldref_bgr eldref_bgr_loop $nets] cells moved
    set opamps [eldref::loop::instances [eldref::ngspice::netlist_lines $env(SIGNOFF_NETLIST)] eldref_bgr eldref_opamp]
} message]} {
    fail "$message, in $env(SIGNOFF_NETLIST)"
}
if {[catch {
    lassign [eldref::loop::cut [eldref::ngspice::netlist_lines $schematic] eldref_bgr eldref_bgr_loop $nets] \
        -> schematic_moved
} message]} {
    fail "$message, in the schematic $schematic"
}
set signature [eldref::loop::signature $moved]
set schematic_signature [eldref::loop::signature $schematic_moved]
if {$signature ne $schematic_signature} {
    fail "the gates moved off MG and VB differ from the schematic's:\
            netlist {$signature}, schematic {$schematic_signature}"
}
set mg_gates 0
foreach record $moved {
    if {[string equal -nocase [lindex $record 0] MG]} {
        incr mg_gates
    }
}
if {$mg_gates == 0} {
    fail "no transistor gate on MG in $env(SIGNOFF_NETLIST)"
}
set cells_path [file join $folder loop_cells.spice]
if {[catch {eldref::ngspice::write_file $cells_path $cells\n} message]} {
    fail $message
}

# closed loop
# Middlebrook's double injection at the cut: vinj in series from MG to the gates, then iinj
# into the gates, one at a time. The operating point comes from a power-up transient
# integrated by gear, as in the temp bench, and is held for 10 us as a transient first,
# because a pseudo-transient cut short keeps a core that is still starting.
set common [string map [list @HEADER@ [file normalize $env(SIGNOFF_HEADER)] @CELLS@ $cells_path] {.include @HEADER@
.include @CELLS@
vdd vdd 0 {vdd}
vpd pd 0 0
cl vref 0 1p}]
set closed [string map [list @COMMON@ $common] {* eldref_bgr loop gain at the gates on MG
@COMMON@
xdut vdd 0 vref pd mg mg_load mg_load vb vb_load vb_load eldref_bgr_loop
vinj mg_load mg dc 0 ac 0
iinj 0 mg_load dc 0 ac 0
voffset vb_load vb dc 0 ac 0

.control
option method=gear noinit
optran 0 0 0 0.5u 100u 10u
tran 1u 10u
let vdd_set = @vdd[dc]
let vdd_op = v(vdd)[0]
let vref_op = v(vref)[0]
let vref_move = vecmax(v(vref)) - vecmin(v(vref))
let mg_op = v(mg)[0]
echo "vdd_set = $&vdd_set"
echo "vdd_op = $&vdd_op"
echo "vref_op = $&vref_op"
echo "vref_move = $&vref_move"
print mg_op

alter @vinj[acmag] = 1
ac dec 20 1m 1g
let voltage_ratio = -v(mg) / v(mg_load)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1m 1g
let to_driver = i(vinj)
let to_gates = 1 - i(vinj)

* (Tv Ti - 1) / (Tv + Ti + 2) with Ti = to_driver / to_gates, multiplied out because the
* gates can take no current at all at low frequency
let loop = (ac1.voltage_ratio * to_driver - to_gates) / (ac1.voltage_ratio * to_gates + to_driver + 2 * to_gates)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
let return_ratio = real(loop[0])
echo "return_ratio = $&return_ratio"
set wr_singlescale
set wr_vecnames
wrdata loop.data loop_db loop_phase
.endc
.end
}]

# held cut
# MG and the gates are both held at the running MG. The cut's conductance at MG comes with
# the opamp's own gates held too, and the opamp's output conductance with them following MG.
# A negative conductance with the gates held is a pole of the opened loop in the right half
# plane.
proc held {common opamp_load} {
    string map [list @COMMON@ $common @OPAMP_LOAD@ $opamp_load] {* eldref_bgr conductance at MG with the gates held
@COMMON@
xdut vdd 0 vref pd mg mg_load @OPAMP_LOAD@ vb vb_load vb_load eldref_bgr_loop
vload mg_load 0 dc {mg_op}
vdrive mg 0 dc {mg_op} ac 0
voffset vb_load vb dc 0 ac 0

.control
op
let vref_held = v(vref)
echo "vref_held = $&vref_held"

alter @vdrive[acmag] = 1
ac lin 1 1m 1m
let conductance_ns = -real(i(vdrive)) * 1e9
echo "conductance_ns = $&conductance_ns"

* output current for a rise of INP, with the output held
alter @vdrive[acmag] = 0
alter @voffset[acmag] = 1
ac lin 1 1m 1m
let transconductance_ns = real(i(vdrive)) * 1e9
echo "transconductance_ns = $&transconductance_ns"
.endc
.end
}
}

# runs
set runs_folder [file join $folder runs]
if {[catch {set logs [eldref::ngspice::run_all $runs_folder [dict create closed $closed] 1]} message]} {
    fail $message
}
set log [dict get $logs closed]
if {[catch {
    set figures [eldref::ngspice::figures $log {vdd_set vdd_op vref_op vref_move return_ratio}]
    if {![regexp -line {^mg_op\s*=\s*(\S+)\s*$} $log -> mg_op] || ![string is double -strict $mg_op]} {
        error "no figure 'mg_op' in the ngspice log"
    }
    set data [eldref::ngspice::columns [file join $runs_folder closed loop.data] {frequency loop_db loop_phase}]
} message]} {
    fail "$message, see [file join $runs_folder closed run.log]"
}
dict with figures {}

# running point
if {abs($vdd_op - $vdd_set) > 1e-3} {
    fail "VDD is $vdd_op V at the operating point against $vdd_set V set; the pseudo-transient did not finish"
}
if {$vref_op < 0.5 || $vref_op > 0.7} {
    fail "VREF is $vref_op V at the operating point, outside 0.5 V to 0.7 V; the block is not running"
}
if {!($vref_move < 10e-6)} {
    fail "VREF moves by $vref_move V in the 10 us hold of the operating point; the block has not settled"
}

set held_runs [dict create held [string map [list {{mg_op}} $mg_op] [held $common mg_load]]]
if {$opamps == 1} {
    dict set held_runs opamp [string map [list {{mg_op}} $mg_op] [held $common mg]]
}
if {[catch {set logs [eldref::ngspice::run_all $runs_folder $held_runs 1]} message]} {
    fail $message
}
set held_figures {}
dict for {name log} $logs {
    if {[catch {dict set held_figures $name [eldref::ngspice::figures $log {vref_held conductance_ns transconductance_ns}]} message]} {
        fail "$message, see [file join $runs_folder $name run.log]"
    }
    set vref_held [dict get $held_figures $name vref_held]
    if {abs($vref_held - $vref_op) > 1e-3} {
        fail "VREF is $vref_held V with the cut held against $vref_op V running, see [file join $runs_folder $name run.log]"
    }
}

# checks
set open_conductance [dict get $held_figures held conductance_ns]
set problems {}
if {$return_ratio <= 0} {
    lappend problems "the return ratio at DC is $return_ratio, so the feedback through the cut is positive"
}
if {$open_conductance <= 0} {
    lappend problems "MG has $open_conductance nS with its gates held, so the opened loop has a pole in the right half plane"
}
if {[llength $problems] > 0} {
    fail [join $problems "; "]
}
if {[catch {
    set margins [eldref::loop::margins [dict get $data frequency] [dict get $data loop_db] [dict get $data loop_phase]]
} message]} {
    fail "$message, see [file join $runs_folder closed loop.data]"
}

# figures
set gain [expr {[dict get $held_figures held transconductance_ns] / $open_conductance}]
if {$gain <= 0} {
    fail "the opamp's output falls when INP rises, a gain of $gain with the cut held"
}
puts "moved_gates = [llength $moved]"
puts "return_ratio = $return_ratio"
puts "loop_gain_db = [format %.3f [expr {20 * log10($return_ratio)}]]"
puts "phase_margin_deg = [format %.3f [dict get $margins phase_margin_deg]]"
puts "gain_margin_db = [format %.3f [dict get $margins gain_margin_db]]"
puts "crossover_khz = [format %.4g [expr {[dict get $margins crossover_hz] / 1e3}]]"
puts "gain_db = [format %.3f [expr {20 * log10($gain)}]]"
puts "open_conductance_ns = [format %.4g $open_conductance]"
if {$opamps == 1} {
    puts "opamp_conductance_ns = [format %.4g [dict get $held_figures opamp conductance_ns]]"
} else {
    puts stderr "loop: eldref_bgr holds $opamps instances of eldref_opamp, so the opamp's own output\
            conductance cannot be told apart in this netlist and is not printed"
}
