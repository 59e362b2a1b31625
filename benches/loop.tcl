proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require eldref} message]} {
    fail $message
}

foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; signoff runs this script as a command bench"
    }
}
set folder $env(SIGNOFF_DIR)

# positions of OUT and INN among the opamp's pins
if {[catch {
    set lines [eldref::ngspice::netlist_lines $env(SIGNOFF_NETLIST)]
    set pins [eldref::ngspice::subckt_pins $lines eldref_opamp]
} message]} {
    fail "$message, in $env(SIGNOFF_NETLIST)"
}
set pin_count [llength $pins]
set out_pin [lsearch -exact -nocase $pins OUT]
set inn_pin [lsearch -exact -nocase $pins INN]
if {$out_pin < 0 || $inn_pin < 0} {
    fail "no eldref_opamp with OUT and INN pins in $env(SIGNOFF_NETLIST)"
}

# copy of eldref_bgr with XOP's output cut from MG
# The copy is renamed eldref_bgr_loop and brings MG_OPAMP and MG out as pins, so that the
# probe sources sit in the deck's top level where alter can reach them.
set copy {}
set inside 0
set cut 0
foreach line $lines {
    set tokens [words $line]
    set first [lindex $tokens 0]
    if {[string equal -nocase $first .subckt]
            && [string equal -nocase [lindex $tokens 1] eldref_bgr]} {
        set inside 1
        set ports [lsearch -all -inline -not -glob [lrange $tokens 2 end] *=*]
        set values [lsearch -all -inline -glob [lrange $tokens 2 end] *=*]
        lappend copy [join [concat .subckt eldref_bgr_loop $ports MG_OPAMP MG $values]]
        continue
    }
    if {$inside && [string equal -nocase $first .ends]} {
        set inside 0
        lappend copy ".ends eldref_bgr_loop"
        continue
    }
    if {$inside && [string equal -nocase $first XOP]} {
        if {![string equal -nocase [lindex $tokens [expr {$pin_count + 1}]] eldref_opamp]} {
            fail "XOP in eldref_bgr is not an eldref_opamp with $pin_count pins"
        }
        set node [lindex $tokens [expr {$out_pin + 1}]]
        if {![string equal -nocase $node MG]} {
            fail "XOP drives '$node' from its OUT pin, not MG"
        }
        lset tokens [expr {$out_pin + 1}] MG_OPAMP
        set inn [lindex $tokens [expr {$inn_pin + 1}]]
        lset tokens [expr {$inn_pin + 1}] INN_OPAMP
        lappend copy [join $tokens] "VOFFSET INN_OPAMP $inn DC 0 AC 0"
        incr cut
        continue
    }
    lappend copy $line
}
if {$cut != 1} {
    fail "found $cut instances named XOP in eldref_bgr, expected one"
}
set cells [file join $folder loop_cells.spice]
set channel [open $cells w]
puts $channel [join $copy \n]
close $channel

# deck
# Middlebrook's double injection: vinj in series and iinj into MG, one at a time, with vsense
# reading the current that leaves the opamp. The operating point of each run comes from a
# power-up transient integrated by gear, as in the temp bench.
set deck [file join $folder loop.sp]
set channel [open $deck w]
puts $channel [string map [list @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $cells] {* eldref_bgr loop gain at the mirror gates
.include @HEADER@
.include @CELLS@
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd mg_opamp mg eldref_bgr_loop
cl vref 0 1p
vsense mg_opamp mg_drive 0
vinj mg mg_drive dc 0 ac 0
iinj 0 mg dc 0 ac 0

.control
option method=gear
optran 0 0 0 0.5u 100u 10u

* opamp gain in the running loop, from a small offset at its INN input, with its bias
* following the mirror gates as in operation
alter @v.xdut.voffset[acmag] = 1
ac dec 20 1 100
let opamp_gain = v(mg) / (v(xdut.vb) - v(xdut.inn_opamp))
let opamp_db = db(opamp_gain)
meas ac opamp_10_db find opamp_db at=10
let opamp_sign = real(opamp_gain[0])
echo "opamp gain sign at 1 Hz = $&opamp_sign"
echo "figure gain_db = $&opamp_10_db"
alter @v.xdut.voffset[acmag] = 0

* voltage injection
alter @vinj[acmag] = 1
ac dec 20 1m 1g
let voltage_ratio = -v(mg_drive) / v(mg)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1m 1g
let current_ratio = -i(vsense) / (i(vsense) + 1)

* loop gain
let loop = (ac2.voltage_ratio * current_ratio - 1) / (ac2.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_dc_db = loop_db[0]
let loop_dc_real = real(loop[0])
echo "return ratio at dc = $&loop_dc_real"

* phase margin
* The phase is unwrapped from its low-frequency end and shifted so that it starts at 0 or at -180,
* never at +180, since a loop whose return ratio is negative at DC starts at either.
let loop_phase = cph(loop) * 180 / pi
let turns = floor((loop_phase[0] + 270) / 360)
let loop_phase = loop_phase - 360 * turns
meas ac crossing when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing
let margin = 180 + crossing_phase

echo "figure loop_gain_db = $&loop_dc_db"
echo "figure phase_margin_deg = $&margin"
.endc
.end}]
close $channel

# simulation
cd $folder
set log [file join $folder loop.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    fail "ngspice failed, see $log: $message"
}
set channel [open $log r]
set output [read $channel]
close $channel
foreach line [split $output \n] {
    if {[regexp {^\s*Error} $line]} {
        fail "ngspice reported '[string trim $line]', see $log"
    }
}

# figures
if {[regexp -line {^return ratio at dc = (\S+)$} $output -> ratio]
        && [string is double -strict $ratio] && $ratio < 0} {
    puts stderr "loop: the return ratio at MG is $ratio at DC, so the loop through XOP is positive\
            feedback there; the phase margin is counted from -180 degrees"
}
if {![regexp -line {^opamp gain sign at 1 Hz = (\S+)$} $output -> sign]
        || ![string is double -strict $sign] || $sign <= 0} {
    fail "the opamp's output does not rise with INP at 1 Hz, see $log"
}
foreach name {gain_db loop_gain_db phase_margin_deg} {
    if {![regexp -line "^figure $name = (\\S+)\$" $output -> value]
            || ![string is double -strict $value] || !($value == $value)
            || abs($value) > 1e30} {
        fail "no figure $name in $log"
    }
    puts "$name = $value"
}
