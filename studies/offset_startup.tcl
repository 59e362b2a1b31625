proc fail {message} {
    puts stderr "offset_startup: $message"
    exit 1
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
if {[catch {package require eldref} message]} {
    fail $message
}

set folder [file normalize build/studies/offset]
set netlist build/eldref_bgr/netlist/eldref_bgr.spice
set processes {tt sf ss ff fs}
set offsets_mv {0 3 -3}
set temperature -40
set vdd 1.4
set low 0.57
set high 0.63

# position of INN among the opamp's pins
if {[catch {
    set lines [eldref::ngspice::netlist_lines $netlist]
    set pins [eldref::ngspice::subckt_pins $lines eldref_opamp]
} message]} {
    fail "$message, in $netlist"
}
set pin_count [llength $pins]
set inn_pin [lsearch -exact -nocase $pins INN]
if {$inn_pin < 0} {
    fail "no eldref_opamp with an INN pin in $netlist"
}

# copy of eldref_bgr with VOFFSET in series with XOP's INN pin
# The source takes its value from the parameter voffset, which each run's header sets,
# so that one copy serves every offset.
set copy {}
set inside 0
set cut 0
foreach line $lines {
    set tokens [words $line]
    set first [lindex $tokens 0]
    if {[string equal -nocase $first .subckt]} {
        set inside [string equal -nocase [lindex $tokens 1] eldref_bgr]
    } elseif {[string equal -nocase $first .ends]} {
        set inside 0
    } elseif {$inside && [string equal -nocase $first XOP]} {
        if {![string equal -nocase [lindex $tokens [expr {$pin_count + 1}]] eldref_opamp]} {
            fail "XOP in eldref_bgr is not an eldref_opamp with $pin_count pins"
        }
        set inn [lindex $tokens [expr {$inn_pin + 1}]]
        lset tokens [expr {$inn_pin + 1}] INN_OPAMP
        lappend copy [join $tokens] "VOFFSET INN_OPAMP $inn DC {voffset}"
        incr cut
        continue
    }
    lappend copy $line
}
if {$cut != 1} {
    fail "found $cut instances named XOP in eldref_bgr, expected one"
}
file mkdir $folder
set cells [file join $folder eldref_bgr_offset.spice]
set channel [open $cells w]
puts $channel [join $copy \n]
close $channel

# run folders
if {[catch {eldref::ngspice::spinit} init]} {
    fail $init
}
set library [eldref::ngspice::library]
proc tag {offset} {
    expr {$offset == 0 ? "0mv" : ($offset > 0 ? "plus${offset}mv" : "minus[expr {-$offset}]mv")}
}
set cases {}
foreach process $processes {
    foreach offset $offsets_mv {
        set directory [file join $folder ${process}_[tag $offset]]
        file delete -force $directory
        file mkdir $directory
        eldref::ngspice::write_file [file join $directory .spiceinit] $init
        eldref::ngspice::write_file [file join $directory header.spice] [join [list \
            "* $process, $temperature C, $vdd V, $offset mV at the opamp's INN input" \
            ".lib $library $process" ".temp $temperature" ".param vdd=$vdd" \
            ".param voffset=[expr {$offset * 1e-3}]"] \n]\n
        lappend cases [list $process $offset] $directory
    }
}

# start-up bench, as signoff runs it
# Each case runs the bench in its own process, and at most one ngspice per worker runs
# at a time, because the bench runs all its states in one ngspice.
set env(OMP_NUM_THREADS) 1
set env(SIGNOFF_NETLIST) $cells
set bench [file join $root benches startup.tcl]
set running 0
set pending $cases
set results {}

proc launch {key directory} {
    global env bench running printed
    set env(SIGNOFF_DIR) $directory
    set env(SIGNOFF_HEADER) [file join $directory header.spice]
    if {[catch {open [list |tclsh $bench 2> [file join $directory bench.err]] r} channel]} {
        fail "cannot start the start-up bench: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $key $directory $channel]
    set printed($key) ""
    incr running
}

proc collect {key directory channel} {
    global running results printed
    append printed($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    eldref::ngspice::write_file [file join $directory bench.out] $printed($key)
    dict set results $key [list $status $printed($key)]
    unset printed($key)
    incr running -1
}

set workers [eldref::ngspice::workers]
while {[llength $pending] > 0 || $running > 0} {
    while {$running < $workers && [llength $pending] > 0} {
        set pending [lassign $pending key directory]
        launch $key $directory
    }
    if {$running > 0} {
        vwait running
    }
}

# figures of each case
# The bench prints a line "# STATE: ..." ahead of each state's figures. VREF at the end
# comes from the state's data file at full precision, since the bench rounds it to 0.1 mV.
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_figures {output} {
    set figures {}
    set state {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^# (\S+): VREF ends at } $line -> state]} {
            if {[dict exists $figures $state]} {
                error "state $state is printed twice"
            }
            dict set figures $state {}
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value] && $state ne ""
                && [string is double -strict $value] && ![string match -nocase *nan* $value]} {
            dict set figures $state $name $value
        } else {
            error "unparsable line '$line'"
        }
    }
    return $figures
}

set failures {}
set states {}
set figures {}
dict for {key directory} $cases {
    lassign [dict get $results $key] status log
    lassign $key process offset
    set name "$process at [format %+d $offset] mV"
    if {$status ne "0"} {
        lappend failures "$name: the bench failed ($status) [string trim [read_text [file join $directory bench.err]]]"
        continue
    }
    if {[catch {bench_figures $log} found]} {
        lappend failures "$name: $found, see [file join $directory bench.out]"
        continue
    }
    if {$states eq ""} {
        set states [dict keys $found]
    }
    if {[dict keys $found] ne $states} {
        lappend failures "$name: states [dict keys $found], other cases gave $states"
        continue
    }
    foreach state $states {
        foreach figure {settle_us vref_peak_v} {
            if {![dict exists $found $state $figure]} {
                lappend failures "$name: no $figure for state $state"
            }
        }
        if {[catch {eldref::ngspice::columns [file join $directory $state.data] {time v(vref)}} data]} {
            lappend failures "$name: $data"
            continue
        }
        dict set found $state vref_end_v [lindex [dict get $data v(vref)] end]
    }
    if {![dict exists $found ramp release_margin_mv]} {
        lappend failures "$name: no release_margin_mv for state ramp"
    }
    dict set figures $key $found
}
if {$states eq "" && [llength $failures] == 0} {
    lappend failures "no case printed any state"
}
if {[llength $failures] > 0} {
    fail [join $failures \n]
}

# states of each process
set unsettled $eldref::settle::unsettled_us
puts "Start-up from every initial state at $temperature C and $vdd V, with an offset at the opamp's INN input"
foreach process $processes {
    puts ""
    set title [format "%-17s" $process]
    set header [format "%-17s" state]
    foreach offset $offsets_mv {
        append title [format "  %21s" "[format %+d $offset] mV"]
        append header [format "  %10s  %9s" settle_us vref_end_v]
    }
    puts $title
    puts $header
    foreach state $states {
        set row [format "%-17s" $state]
        foreach offset $offsets_mv {
            set found [dict get $figures [list $process $offset]]
            append row [format "  %10.3f  %9.6f" [dict get $found $state settle_us] [dict get $found $state vref_end_v]]
        }
        puts $row
    }
    set row [format "%-17s" release_margin_mv]
    foreach offset $offsets_mv {
        append row [format "  %10.1f  %9s" [dict get $figures [list $process $offset] ramp release_margin_mv] ""]
    }
    puts [string trimright $row]
}

# summary
# VREF at the end is the ramp state's, and the change is against the ramp at 0 mV.
puts ""
puts [format "%-8s %9s %15s %11s %10s %7s  %s" process offset_mv worst_settle_us vref_end_v change_mv gain \
    "inside $low..$high V"]
set wrong {}
foreach process $processes {
    set reference [dict get $figures [list $process 0] ramp vref_end_v]
    foreach offset $offsets_mv {
        set found [dict get $figures [list $process $offset]]
        set worst 0
        set outside {}
        foreach state $states {
            set settle [dict get $found $state settle_us]
            set final [dict get $found $state vref_end_v]
            set worst [expr {max($worst, $settle)}]
            if {$final < $low || $final > $high || $settle >= $unsettled} {
                lappend outside $state
            }
        }
        set end [dict get $found ramp vref_end_v]
        set change [expr {1000 * ($end - $reference)}]
        set gain [expr {$offset == 0 ? "-" : [format %.3f [expr {$change / $offset}]]}]
        set verdict [expr {[llength $outside] == 0 ? "yes" : "no: [join $outside {, }]"}]
        puts [format "%-8s %+9d %15.3f %11.6f %+10.2f %7s  %s" $process $offset $worst $end $change $gain $verdict]
        if {[llength $outside] > 0} {
            lappend wrong "$process at [format %+d $offset] mV"
        }
    }
}
if {[llength $wrong] > 0} {
    fail "VREF ends outside $low V to $high V: [join $wrong {; }]"
}
