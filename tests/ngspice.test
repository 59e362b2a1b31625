package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set work build/test/ngspice
file delete -force $work
file mkdir $work

proc deck {title args} {
    return [join [list "* $title" {*}$args .end] \n]\n
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# two small decks
set pair [dict create \
    current [deck "current of a 2k resistor" "v1 a 0 1" "r1 a 0 2k" \
        .control op "let current = -i(v1)" {echo "current = $&current"} .endc] \
    middle [deck "middle of a 3k and 1k divider" "v1 a 0 1" "r1 a mid 3k" "r2 mid 0 1k" \
        .control op "print v(mid)" .endc]]

proc pair_logs {} {
    global work pair pair_logs
    if {![info exists pair_logs]} {
        set pair_logs [eldref::ngspice::run_all $work/pair $pair]
    }
    return $pair_logs
}

test ngspice-1.1 {run_all on two decks, figures read from echo and print} -body {
    set logs [pair_logs]
    set current [dict get [eldref::ngspice::figures [dict get $logs current] current] current]
    set middle [dict get [eldref::ngspice::figures [dict get $logs middle] v(mid)] v(mid)]
    list [format %.4g $current] [format %.4g $middle]
} -result {0.0005 0.25}

test ngspice-1.2 {each run has its own folder with deck.sp, .spiceinit and run.log} -body {
    pair_logs
    set result {}
    foreach name {current middle} {
        foreach file {deck.sp .spiceinit run.log} {
            lappend result $name/$file [file isfile [file join $work pair $name $file]]
        }
    }
    set result
} -result {current/deck.sp 1 current/.spiceinit 1 current/run.log 1 middle/deck.sp 1 middle/.spiceinit 1 middle/run.log 1}

test ngspice-1.3 {the run folder holds the deck, the kit's set-up and the returned log} -body {
    set logs [pair_logs]
    set folder [file join $work pair middle]
    list [expr {[read_text $folder/deck.sp] eq [dict get $pair middle]}] \
        [expr {[read_text $folder/.spiceinit] eq [eldref::ngspice::spinit]}] \
        [expr {[read_text $folder/run.log] eq [dict get $logs middle]}]
} -result {1 1 1}

# failed runs
test ngspice-2.1 {a deck naming an unknown subcircuit fails, naming its run} -body {
    eldref::ngspice::run_all $work/failed [dict create stray_subcircuit \
        [deck "unknown subcircuit" "v1 a 0 1" "x1 a 0 nokit_part" .control op .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: stray_subcircuit \(.*stray_subcircuit/run\.log\)$}

test ngspice-2.2 {a deck naming an unknown model fails, naming its run} -body {
    eldref::ngspice::run_all $work/failed [dict create stray_model \
        [deck "unknown model" "v1 a 0 1" "m1 a a 0 0 nokit_model w=1u l=1u" .control op .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: stray_model \(.*stray_model/run\.log\)$}

test ngspice-2.3 {a deck with an unclosed brace fails} -body {
    eldref::ngspice::run_all $work/failed [dict create open_brace \
        [deck "unclosed brace" "v1 a 0 1" "r1 a 0 \{1k" .control op .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: open_brace \(}

# ngspice drops an element line it cannot read with only a warning and ends with status
# 0, so the run must be failed from the log.
test ngspice-2.4 {a deck with a resistor line missing its value fails} -body {
    eldref::ngspice::run_all $work/failed [dict create no_value \
        [deck "resistor without value" "v1 a 0 1" "r1 a 0" \
            .control op "let current = -i(v1)" {echo "current = $&current"} .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: no_value \(}

test ngspice-2.5 {a deck with a missing .include fails} -body {
    eldref::ngspice::run_all $work/failed [dict create missing_include \
        [deck "missing include" ".include nokit/models.spice" "v1 a 0 1" "r1 a 0 1k" .control op .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: missing_include \(}

test ngspice-2.6 {a run that ngspice ends with status 3 fails} -body {
    eldref::ngspice::run_all $work/failed [dict create quit_three \
        [deck "quit with status 3" "v1 a 0 1" "r1 a 0 1k" .control op "quit 3" .endc]]
} -returnCodes error -match regexp -result {^ngspice failed: quit_three \(exit status 3, see }

test ngspice-2.7 {one failed run among three fails the set and only it is named} -body {
    eldref::ngspice::run_all $work/failed [dict create \
        first [dict get $pair current] \
        broken [deck "unknown subcircuit" "v1 a 0 1" "x1 a 0 nokit_part" .control op .endc] \
        last [dict get $pair middle]]
} -returnCodes error -match regexp -result {^ngspice failed: broken \([^;]*\)$}

# A run_all that never returns would stall the whole suite, so it runs in a child
# interpreter that gives up after 5 s.
test ngspice-2.8 {a simulator that cannot be started fails instead of waiting} -body {
    write_text $work/unstartable.tcl [join {
        {lassign $argv library program folder}
        {lappend auto_path $library}
        {package require eldref}
        {set eldref::ngspice::program $program}
        {after 5000 {puts "run_all still waiting after 5 s"; exit 2}}
        {catch {eldref::ngspice::run_all $folder {lone "* lone\n.end\n"} 1} message}
        {puts $message}
    } \n]
    catch {exec [info nameofexecutable] $work/unstartable.tcl [file join $root tcl] \
        [file join $root $work absent ngspice] $work/unstartable 2>@1} output
    set output
} -match regexp -result {^ngspice failed: lone \(cannot start }

# figures
test ngspice-3.1 {figures reads each name from its line} -body {
    eldref::ngspice::figures "Circuit: * pair\nveb = 0.8123\n  vsg = 1.301e+00\n" {vsg veb}
} -result {vsg 1.301e+00 veb 0.8123}

test ngspice-3.2 {a missing figure is an error} -body {
    eldref::ngspice::figures "veb = 0.8123\n" {veb vsg}
} -returnCodes error -match regexp -result {^no figure 'vsg' in the ngspice log$}

test ngspice-3.3 {a figure printed twice is an error} -body {
    eldref::ngspice::figures "veb = 0.8123\nveb = 0.8125\n" veb
} -returnCodes error -match regexp -result {^figure 'veb' is printed 2 times in the ngspice log$}

test ngspice-3.4 {a figure 'nan' is an error} -body {
    eldref::ngspice::figures "veb = nan\n" veb
} -returnCodes error -match regexp -result {^figure 'veb' is 'nan', not a number$}

test ngspice-3.5 {a figure 'abc' is an error} -body {
    eldref::ngspice::figures "veb = abc\n" veb
} -returnCodes error -match regexp -result {^figure 'veb' is 'abc', not a number$}

# An echo of a vector that could not be evaluated prints the name with nothing after the
# equals sign; the number on the next line belongs to another echo.
test ngspice-3.6 {an empty figure is not read from the line below it} -body {
    eldref::ngspice::figures "veb = \n-0.001\n" veb
} -returnCodes error -match regexp -result {^no figure 'veb' in the ngspice log$}

# wrdata reader
set header " v-sweep veb p_0_0"
write_text $work/good.txt "$header\n 0 0.81 1.2\n 0.125 0.80 1.21\n"
write_text $work/no_column.txt " v-sweep veb\n 0 0.81\n"
write_text $work/short_row.txt "$header\n 0 0.81 1.2\n 0.125 0.80\n"
write_text $work/not_number.txt "$header\n 0 abc 1.2\n"

test ngspice-4.1 {columns reads the wanted columns of a wrdata file} -body {
    eldref::ngspice::columns $work/good.txt {veb v-sweep}
} -result {veb {0.81 0.80} v-sweep {0 0.125}}

test ngspice-4.2 {a missing data file is an error} -body {
    eldref::ngspice::columns $work/absent.txt veb
} -returnCodes error -match regexp -result {^no data file .*/absent\.txt$}

test ngspice-4.3 {a header without the wanted column is an error} -body {
    eldref::ngspice::columns $work/no_column.txt {veb p_0_0}
} -returnCodes error -match regexp -result {no_column\.txt has no column 'p_0_0'$}

test ngspice-4.4 {a row with too few values is an error} -body {
    eldref::ngspice::columns $work/short_row.txt veb
} -returnCodes error -match regexp -result {short_row\.txt:3: 2 values, the header names 3$}

test ngspice-4.5 {a non-number in a row is an error} -body {
    eldref::ngspice::columns $work/not_number.txt veb
} -returnCodes error -match regexp -result {not_number\.txt:2: 'abc' is not a number$}

# workers
set jobs_before [array get env ELDREF_JOBS]

test ngspice-5.1 {ELDREF_JOBS=2 gives 2 workers} -setup {
    set saved [array get env ELDREF_JOBS]
    set env(ELDREF_JOBS) 2
} -body {
    eldref::ngspice::workers
} -cleanup {
    unset -nocomplain env(ELDREF_JOBS)
    array set env $saved
} -result 2

test ngspice-5.2 {ELDREF_JOBS=two is an error} -setup {
    set saved [array get env ELDREF_JOBS]
    set env(ELDREF_JOBS) two
} -body {
    eldref::ngspice::workers
} -cleanup {
    unset -nocomplain env(ELDREF_JOBS)
    array set env $saved
} -returnCodes error -match regexp -result {^ELDREF_JOBS is 'two', it must be a whole number}

test ngspice-5.3 {ELDREF_JOBS=0 is an error} -setup {
    set saved [array get env ELDREF_JOBS]
    set env(ELDREF_JOBS) 0
} -body {
    eldref::ngspice::workers
} -cleanup {
    unset -nocomplain env(ELDREF_JOBS)
    array set env $saved
} -returnCodes error -match regexp -result {^ELDREF_JOBS is '0', it must be a whole number}

test ngspice-5.4 {the default count is half the cores, rounded up, after a run has set OMP_NUM_THREADS to 1} -setup {
    set saved [array get env ELDREF_JOBS]
    set threads [array get env OMP_NUM_THREADS]
    unset -nocomplain env(ELDREF_JOBS)
    set env(OMP_NUM_THREADS) 1
} -body {
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    expr {[eldref::ngspice::workers] == ($cores + 1) / 2}
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS)
    array set env $saved
    array set env $threads
} -result 1

# Stand-ins for nproc, found first on the path, print a given count or fail.
proc counted {name script} {
    global work env
    set folder [file normalize $work/nproc_$name]
    file mkdir $folder
    write_text $folder/nproc "#!/bin/sh\n$script\n"
    file attributes $folder/nproc -permissions 0755
    set saved [array get env]
    unset -nocomplain env(ELDREF_JOBS)
    set env(PATH) $folder:$env(PATH)
    try {
        return [eldref::ngspice::workers]
    } finally {
        unset env(PATH)
        array set env $saved
    }
}

test ngspice-5.5 {one core gives one worker} -body {
    counted one {echo 1}
} -result 1

test ngspice-5.6 {two, three and eight cores give one, two and four workers} -body {
    list [counted two {echo 2}] [counted three {echo 3}] [counted eight {echo 8}]
} -result {1 2 4}

test ngspice-5.7 {nproc is asked with OMP_NUM_THREADS unset} -setup {
    set threads [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
} -body {
    counted threads {if [ -n "${OMP_NUM_THREADS+set}" ]; then echo 1; else echo 6; fi}
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS)
    array set env $threads
} -result 3

test ngspice-5.8 {an nproc that prints no number is an error} -body {
    counted garbled {echo six}
} -returnCodes error -result {nproc gave 'six', not a number of cores; set ELDREF_JOBS to the number of workers}

test ngspice-5.9 {an nproc that prints zero is an error} -body {
    counted zero {echo 0}
} -returnCodes error -match glob -result {nproc gave '0', not a number of cores;*}

test ngspice-5.10 {an nproc that fails is an error} -body {
    counted failing {echo broken >&2; exit 1}
} -returnCodes error -match glob -result {cannot count the cores with nproc (*broken*); set ELDREF_JOBS*}

test ngspice-5.11 {ELDREF_JOBS is as it was before the worker tests} -body {
    expr {[array get env ELDREF_JOBS] eq $jobs_before}
} -result 1

# kit set-up
test ngspice-6.1 {library names the kit's combined model library} -body {
    set path [eldref::ngspice::library]
    list [file tail $path] [file tail [file dirname $path]] [file readable $path]
} -result {sky130.lib.spice combined 1}

test ngspice-6.2 {with PDK_ROOT at an empty folder library names the missing set-up} -setup {
    set saved $env(PDK_ROOT)
    file mkdir $work/empty_root
    set env(PDK_ROOT) $work/empty_root
} -body {
    eldref::ngspice::library
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match regexp -result {^no ngspice set-up at build/test/ngspice/empty_root/sky130A/libs\.tech/combined/spinit: PDK_ROOT and PDK do not name an installed kit$}

test ngspice-6.3 {library finds the kit again once PDK_ROOT is back} -body {
    file readable [eldref::ngspice::library]
} -result 1

# worker limit
set three [dict create \
    low [deck "1 mA into 1k" "i1 0 a 1m" "r1 a 0 1k" .control op "let va = v(a)" {echo "va = $&va"} .endc] \
    mid [deck "1 mA into 2k" "i1 0 a 1m" "r1 a 0 2k" .control op "let va = v(a)" {echo "va = $&va"} .endc] \
    high [deck "1 mA into 3k" "i1 0 a 1m" "r1 a 0 3k" .control op "let va = v(a)" {echo "va = $&va"} .endc]]

proc three_figures {count} {
    global work three
    set result {}
    dict for {name log} [eldref::ngspice::run_all $work/count_$count $three $count] {
        dict set result $name [dict get [eldref::ngspice::figures $log va] va]
    }
    return [lsort -stride 2 $result]
}

test ngspice-7.1 {one worker and three workers give the same figures} -body {
    set one [three_figures 1]
    set many [three_figures 3]
    list [expr {$one eq $many}] $one
} -result {1 {high 3 low 1 mid 2}}

# netlists
write_text $work/two.spice [join {
    "* two cells"
    ".subckt inner A B"
    "r1 A B 1k"
    ".ends"
    ".subckt outer VDD VSS"
    "+ OUT"
    "+ w=2 l=1"
    "x1 VDD OUT inner"
    ".ends"
} \n]

test ngspice-8.1 {continuation lines join the line they continue} -body {
    lsearch -inline [eldref::ngspice::netlist_lines $work/two.spice] {.subckt outer*}
} -result {.subckt outer VDD VSS OUT w=2 l=1}

test ngspice-8.2 {pins come in order without the parameters} -body {
    eldref::ngspice::subckt_pins [eldref::ngspice::netlist_lines $work/two.spice] OUTER
} -result {VDD VSS OUT}

test ngspice-8.3 {a subcircuit that is not defined is an error} -body {
    eldref::ngspice::subckt_pins [eldref::ngspice::netlist_lines $work/two.spice] eldref_opamp
} -returnCodes error -result {no subcircuit eldref_opamp in the netlist}

test ngspice-8.4 {a missing netlist is an error by its path} -body {
    eldref::ngspice::netlist_lines $work/absent.spice
} -returnCodes error -result {no netlist build/test/ngspice/absent.spice}

test ngspice-8.5 {read_file gives back what write_file wrote} -body {
    eldref::ngspice::write_file $work/text.txt "a\nb"
    eldref::ngspice::read_file $work/text.txt
} -result "a\nb"

test ngspice-8.6 {every run folder asks ngspice for one thread} -body {
    lindex [split [string trim [eldref::ngspice::spinit]] \n] end
} -result {set num_threads=1}

# node paths
write_text $work/tree.spice [join {
    ".subckt leaf A S"
    "m1 S A INNER 0 nmos W=1 L=1"
    ".ends"
    ".subckt sense VDD VSS PD"
    "xm2 VDD PD S VSS sky130_fd_pr__pfet_01v8 W=1 L=1"
    "r1 S TB 1k"
    "x3 TB DEEP leaf"
    ".ends"
    ".subckt top VDD VSS VREF PD"
    "xsu VDD VSS PD sense"
    "xmir VDD MG VREF VSS sky130_fd_pr__pfet_01v8 W=1 L=1"
    "c1 MG VSS 1p"
    ".ends"
    ".subckt twice VDD VSS"
    "xa VDD VSS PD sense"
    "xb VDD VSS PD sense"
    ".ends"
    ".subckt flat VDD VSS VREF PD"
    "xm2 VDD PD S VSS sky130_fd_pr__pfet_01v8 W=1 L=1"
    "xsu VDD VSS PD sense"
    ".ends"
    ".subckt late VDD VSS VREF PD"
    "xsu VDD VSS PD sense"
    "xm2 VDD PD S VSS sky130_fd_pr__pfet_01v8 W=1 L=1"
    ".ends"
} \n]\n

proc path {cell net {nodes {vdd 0 vref pd}}} {
    global work
    eldref::ngspice::node_path [eldref::ngspice::netlist_lines $work/tree.spice] $cell xdut $nodes $net
}

test ngspice-9.1 {a pin gives the node outside the instance} -body {
    list [path top VREF] [path top vss] [path top PD]
} -result {vref 0 pd}

test ngspice-9.2 {a net of the cell itself lies under the instance} -body {
    path top MG
} -result xdut.mg

test ngspice-9.3 {an inner net of a subcircuit lies under both instances, at any depth} -body {
    list [path top S] [path top tb] [path top DEEP] [path top inner]
} -result {xdut.xsu.s xdut.xsu.tb xdut.xsu.deep xdut.xsu.x3.inner}

test ngspice-9.4 {a net of a flat cell is taken at the top before the same name further down, in either order} -body {
    list [path flat S] [path late S]
} -result {xdut.s xdut.s}

test ngspice-9.5 {a net that is missing everywhere is an error} -body {
    path top KICK
} -returnCodes error -result {no net KICK in top or in any subcircuit below it}

test ngspice-9.6 {a net found in two subcircuits at one level is an error} -body {
    path twice S {vdd 0}
} -returnCodes error -result {net S lies in more than one subcircuit of twice: xdut.xa.s, xdut.xb.s}

test ngspice-9.7 {a cell that is not defined, or connected to the wrong count of nodes, is an error} -body {
    list [catch {path absent S} first] $first [catch {path top S {vdd 0}} second] $second
} -result {1 {no subcircuit absent in the netlist} 1 {top has 4 pins, against 2 nodes of xdut}}

test ngspice-9.8 {a garbled netlist is an error} -body {
    write_text $work/open.spice ".subckt top VDD VSS VREF PD\nxsu VDD VSS PD sense\n"
    eldref::ngspice::node_path [eldref::ngspice::netlist_lines $work/open.spice] top xdut {vdd 0 vref pd} S
} -returnCodes error -result {subcircuit top has no .ends}

cleanupTests
