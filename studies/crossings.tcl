set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref

set folder build/crossings
file mkdir $folder

interp alias {} read_text {} eldref::ngspice::read_file
interp alias {} write_text {} eldref::ngspice::write_file

# tables of a toml file, each as its header and its whole text
proc tables {path} {
    set result {}
    set header {}
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\[\[?[^]]+\]\]?)} $line -> next]} {
            if {$header ne ""} {
                lappend result $header [join $lines \n]
            }
            set header $next
            set lines {}
        }
        if {$header ne ""} {
            lappend lines $line
        }
    }
    if {$header ne ""} {
        lappend result $header [join $lines \n]
    }
    return $result
}

proc key {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "no key $name in\n$text"
    }
    return [string trim $value \"]
}

proc label {value} {
    string map {- m . v} [format %g $value]
}

# configuration of one window
proc configuration {name spec} {
    set configuration signoff/$name.toml
    set limits signoff/$name.limits.toml
    set text "kind = \"analog\"\nkit = \"sky130\"\nname = \"crossings_$name\"\n"

    set found 0
    foreach {header table} [tables $configuration] {
        if {$header in {{[library]} {[[cell]]}}} {
            append text \n [string trimright $table] \n
            incr found
        }
    }
    if {$found < 2} {
        error "$configuration holds no \[library\] and \[\[cell\]\] tables"
    }

    # signoff takes an analog configuration only with a typical corner, so the window's own comes along unrun
    set typical ""
    foreach {header table} [tables $limits] {
        if {$header eq {[[corner]]} && [key $table name] eq "tt"} {
            set typical $table
        }
    }
    if {$typical eq ""} {
        error "$limits holds no corner tt"
    }
    append text \n [string trimright $typical] \n

    set crossings {}
    foreach process {tt ss ff sf fs} {
        foreach temperature [list [dict get $spec temp_min] [dict get $spec temp_max]] {
            foreach vdd [list [dict get $spec vdd_min] [dict get $spec vdd_max]] {
                foreach passives {low high} {
                    set corner [join [list $process [label $temperature] [label $vdd] $passives] _]
                    append text "\n\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$process\"\n"
                    append text "vdd = [format %g $vdd]\ntemp = [format %g $temperature]\n"
                    append text "res = \"$passives\"\ncap = \"$passives\"\n"
                    dict set crossings $corner [list $process $temperature $vdd $passives]
                }
            }
        }
    }

    append text "\n\[\[bench\]\]\nname = \"dc\"\ndeck = \"benches/dc.sp\"\n"

    # the row is the window's own, held at each crossing's supply and temperature in place of its at list
    set row ""
    foreach {header table} [tables $limits] {
        if {$header eq {[[spec]]} && [key $table name] eq "vref"} {
            set row [join [lsearch -all -inline -not -regexp [split $table \n] {^\s*at\s*=}] \n]
        }
    }
    if {$row eq ""} {
        error "$limits holds no vref row"
    }
    append text \n [string trimright $row] \n
    append text "corners = \[[join [lmap corner [dict keys $crossings] {string cat \" $corner \"}] {, }]\]\n"
    append text "reason = \"the crossings of the specification's ranges, without the typical corner\"\n"
    return [list $text $crossings [key $row min] [key $row max]]
}

# signoff sim also exits non-zero on a missed row, so its own words go out and the figures decide
proc simulate {arguments} {
    if {[catch {exec signoff sim {*}$arguments --schematic --samples 0 -j 2 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "signoff sim $arguments: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        puts [join [lsearch -all -inline -not -regexp [split $output \n] {^(dc|psrr) \S+[^:]*: }] \n]
    }
    return $output
}

# vref at every crossing of each window
set table ""
set failures {}
set misses {}
foreach file [lsort [glob spec/*.yaml]] {
    set spec [eldref::spec::read $file]
    set name [dict get $spec name]
    lassign [configuration $name $spec] text crossings low high
    set path $folder/$name.toml
    write_text $path $text
    if {[catch {exec signoff validate $path 2>@1} message]} {
        error "signoff validate $path: $message"
    }

    set output [simulate [list $path dc --out $folder/$name]]
    set figures {}
    foreach {line corner value} [regexp -all -line -inline {^dc (\S+)[^:]*: .*\mvref_v=(\S+)} $output] {
        dict lappend figures $corner $value
    }

    append table "$name, VREF from $low V to $high V\n"
    append table [format "%-7s  %-5s  %-5s  %-8s  %-7s  %s\n" process temp vdd passives VREF verdict]
    dict for {corner crossing} $crossings {
        lassign $crossing process temperature vdd passives
        set where [format "%-7s  %-5s  %-5s  %-8s" $process [format %gC $temperature] [format %gV $vdd] $passives]
        set values [expr {[dict exists $figures $corner] ? [dict get $figures $corner] : {}}]
        if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
            append table "$where  no figure\n"
            lappend failures "$name $corner"
            continue
        }
        set vref [lindex $values 0]
        set verdict [expr {$vref >= $low && $vref <= $high ? "in" : "out"}]
        if {$verdict eq "out"} {
            lappend misses "$name $corner"
        }
        append table [format "%s  %.5f  %s\n" $where $vref $verdict]
    }
    append table \n
}

# psrr margin of the feasibility probe's finding P1, 50 mV under the default window at sf and the cold end
set spec [eldref::spec::read spec/eldref_bgr.yaml]
foreach {header corner} [tables signoff/eldref_bgr.limits.toml] {
    if {$header eq {[[corner]]} && [key $corner name] eq "sf" && [regexp -line {^\s*(res|cap)\s*=} $corner]} {
        error "corner sf of signoff/eldref_bgr.limits.toml no longer has nominal passives"
    }
}
set vdd [format %g [expr {[dict get $spec vdd_min] - 0.05}]]
set temperature [format %g [dict get $spec temp_min]]
set output [simulate [list signoff/eldref_bgr.toml psrr --corner sf --at vdd=$vdd --at temp=$temperature \
    --out $folder/psrr]]
set found [regexp -all -line -inline {^psrr sf\M[^:]*: .*\mpsrr_1k_db=(\S+)} $output]
set where "psrr at sf, $temperature C, $vdd V, nominal passives"
if {[llength $found] == 2 && [string is double -strict [lindex $found 1]]} {
    append table "$where: [format %.1f [lindex $found 1]] dB\n"
} else {
    append table "$where: no figure\n"
    lappend failures "psrr sf"
}
write_text $folder/table.txt $table
puts -nonewline $table

if {[llength $misses] > 0} {
    puts stderr "VREF is outside the row at [llength $misses] crossings: [join [lrange $misses 0 3] {, }]"
}
if {[llength $failures] > 0} {
    puts stderr "[llength $failures] runs gave no figure: [join [lrange $failures 0 3] {, }][expr {[llength $failures] > 4 ? ", ..." : ""}]"
    exit 1
}
if {[llength $misses] > 0} {
    exit 1
}
