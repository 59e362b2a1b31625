package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/tables
file delete -force $work
file mkdir $work
set data [eldref::tables::load build/eldref/tables]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_fraction {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# direct operating points
proc operating_deck {corner temperature elements figure expression} {
    set lines [list "* $figure at $corner and $temperature C" \
        ".lib [eldref::ngspice::library] $corner" ".option temp=$temperature" {*}$elements \
        .control op "let $figure = $expression" "echo \"$figure = \$&$figure\"" .endc .end]
    return [join $lines \n]\n
}

set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set operating {
    pnp_tt veb
    pfet_sf vsg
    nfet_fs vgs
    pfet_body vsg
    strip_high r
}
set runs [dict create \
    pnp_tt [operating_deck tt -40 [list "xq 0 0 e $pnp" "iq 0 e 1.5u"] veb v(e)] \
    pfet_sf [operating_deck sf -40 [list "vdd s 0 1.8" "xp d d s s $pfet w=30 l=6" "ip d 0 3.5u"] \
        vsg {v(s) - v(d)}] \
    nfet_fs [operating_deck fs 125 [list "vdd s 0 1.8" "xn d d 0 0 $nfet w=20 l=2" "in s d 0.3u"] \
        vgs v(d)] \
    pfet_body [operating_deck tt 62 \
        [list "vdd s 0 1.8" "vb b 0 2.0" "xp d d s b $pfet w=30 l=6" "ip d 0 3.5u"] \
        vsg {v(s) - v(d)}] \
    strip_high [operating_deck tt 125 \
        [list "xr t 0 0 sky130_fd_pr__res_high_po_0p69 l=20" "vr t 0 1"] r {-1 / i(vr)}]]

proc simulated {run} {
    global work runs operating measured
    if {![info exists measured]} {
        set logs [eldref::ngspice::run_all $work/direct $runs]
        set measured {}
        dict for {name figure} $operating {
            dict set measured $name \
                [dict get [eldref::ngspice::figures [dict get $logs $name] $figure] $figure]
        }
    }
    dict get $measured $run
}

# table figures against ngspice
test tables-1.1 {VEB of one PNP at 1.5 uA and -40 C, tt, within 1 mV of ngspice (architecture 0.812 V)} -body {
    set table [eldref::tables::veb $data tt 1.5e-6 -40]
    list [near $table [simulated pnp_tt] 1e-3] [near $table 0.812 2e-3]
} -result {1 1}

test tables-1.2 {VSG of a 30/6 pfet at 3.5 uA and -40 C, sf, within 5 mV of ngspice (architecture 1.301 V)} -body {
    set table [eldref::tables::vgs $data sf p 3.5e-6 30 6 0 -40]
    list [near $table [simulated pfet_sf] 5e-3] [near $table 1.301 5e-3]
} -result {1 1}

test tables-1.3 {VGS of a 20/2 nfet at 0.3 uA and 125 C, fs, within 5 mV of ngspice (about 0.394 V)} -body {
    set table [eldref::tables::vgs $data fs n 0.3e-6 20 2 0 125]
    list [near $table [simulated nfet_fs] 5e-3] [near $table 0.394 5e-3]
} -result {1 1}

test tables-1.4 {VSG of a 30/6 pfet with its source 0.2 V below the bulk at 62 C, tt, within 5 mV of ngspice} -body {
    near [eldref::tables::vgs $data tt p 3.5e-6 30 6 0.2 62] [simulated pfet_body] 5e-3
} -result 1

test tables-1.5 {R of a 20 um res_high_po_0p69 strip at 125 C within 0.2% of ngspice} -body {
    near_fraction [eldref::tables::strip $data high 20 125] [simulated strip_high] 0.002
} -result 1

test tables-1.6 {strip_length inverts strip} -body {
    set result {}
    foreach {kind length temperature} {high 20 125 high 7.5 -40 xhigh 33 27} {
        set resistance [eldref::tables::strip $data $kind $length $temperature]
        lappend result [near_fraction [eldref::tables::strip_length $data $kind $resistance $temperature] \
            $length 1e-9]
    }
    set result
} -result {1 1 1}

test tables-1.7 {res_xhigh_po_0p69 is flat from 27 to 125 C} -body {
    set ratio [expr {[eldref::tables::strip $data xhigh 60 125] / [eldref::tables::strip $data xhigh 60 27]}]
    expr {abs($ratio - 1) < 1e-3}
} -result 1

test tables-1.8 {res_high_po_0p69 rises by more than 5% from 27 to 125 C (60 um: about 28.78 and 30.53 kOhm)} -body {
    set cool [eldref::tables::strip $data high 60 27]
    set hot [eldref::tables::strip $data high 60 125]
    list [expr {$hot / $cool - 1 > 0.05}] [near_fraction $cool 28.78e3 0.005] [near_fraction $hot 30.53e3 0.005]
} -result {1 1 1}

# worst corner
proc vsg_cold {data corner} {
    eldref::tables::vgs $data $corner p 3.5e-6 30 6 0 -40
}

proc per_corner {values data corner} {
    dict get $values $corner
}

test tables-2.1 {the highest PMOS VSG at -40 C comes from sf, the kit's slow PMOS section} -body {
    lindex [eldref::tables::worst $data max vsg_cold] 0
} -result sf

test tables-2.2 {worst max with the greatest value at the first corner} -body {
    eldref::tables::worst {} max [list per_corner {tt 9 ss 2 ff 5 sf 7 fs 1}]
} -result {tt 9}

test tables-2.3 {worst max with the greatest value at the last corner} -body {
    eldref::tables::worst {} max [list per_corner {tt 3 ss 2 ff 5 sf 7 fs 8}]
} -result {fs 8}

test tables-2.4 {worst min with the least value at the first corner} -body {
    eldref::tables::worst {} min [list per_corner {tt -4 ss 2 ff 5 sf 7 fs 1}]
} -result {tt -4}

test tables-2.5 {worst min with the least value at the last corner} -body {
    eldref::tables::worst {} min [list per_corner {tt 3 ss 2 ff 5 sf 7 fs 0.5}]
} -result {fs 0.5}

test tables-2.6 {worst with an unknown sense is an error} -body {
    eldref::tables::worst {} most [list per_corner {tt 3 ss 2 ff 5 sf 7 fs 1}]
} -returnCodes error -match regexp -result {^sense 'most' is neither max nor min$}

# out of range
test tables-3.1 {a temperature of 130 C is an error} -body {
    eldref::tables::veb $data tt 1.5e-6 130
} -returnCodes error -match regexp -result {^temperature 130 is outside the tables' range -40 to 125$}

test tables-3.2 {a current below the sweep is an error} -body {
    eldref::tables::vgs $data tt p 1e-10 30 6 0 27
} -returnCodes error -match regexp -result {^current exponent -[0-9.]+ is outside the tables' range}

test tables-3.3 {a PNP current below the sweep is an error} -body {
    eldref::tables::veb $data tt 5e-10 27
} -returnCodes error -match regexp -result {^current exponent -[0-9.]+ is outside the tables' range}

test tables-3.4 {a length of 14 um is an error} -body {
    eldref::tables::vgs $data tt p 3.5e-6 30 14 0 27
} -returnCodes error -match regexp -result {^length 14 is outside the tables' range 0\.5 to 12$}

test tables-3.5 {a body voltage of 0.5 V is an error} -body {
    eldref::tables::vgs $data tt n 0.3e-6 20 2 0.5 27
} -returnCodes error -match regexp -result {^body voltage 0\.5 is outside the tables' range 0 to 0\.4$}

test tables-3.6 {type 'x' is an error} -body {
    eldref::tables::vgs $data tt x 3.5e-6 30 6 0 27
} -returnCodes error -match regexp -result {^device type 'x' is neither p nor n$}

# garbled cache
proc read_cache {path} {
    set channel [open $path r]
    set stored [read $channel]
    close $channel
    return $stored
}

proc write_cache {path stored} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $stored
    close $channel
}

set stored [read_cache build/eldref/tables/tables.cache]

test tables-4.1 {the cache's own data passes check} -body {
    eldref::tables::check [dict get $stored data]
} -result {}

test tables-4.2 {a copy of the cache with one column cut short fails check} -body {
    set cut [dict get $stored data]
    dict set cut fs rxhigh_3 [lrange [dict get $cut fs rxhigh_3] 0 end-10]
    write_cache $work/cut/tables.cache [dict replace $stored data $cut]
    eldref::tables::check [dict get [read_cache $work/cut/tables.cache] data]
} -returnCodes error -match regexp -result {^the tables' column rxhigh_3 at fs is missing or short$}

test tables-4.3 {a copy of the cache without its sf corner fails check} -body {
    write_cache $work/no_corner/tables.cache [dict replace $stored data [dict remove [dict get $stored data] sf]]
    eldref::tables::check [dict get [read_cache $work/no_corner/tables.cache] data]
} -returnCodes error -match regexp -result {^the tables have no sf corner$}

test tables-4.4 {the cache in build/eldref/tables is left as it was} -body {
    expr {[read_cache build/eldref/tables/tables.cache] eq $stored}
} -result 1

cleanupTests
