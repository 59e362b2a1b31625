namespace eval eldref::ngspice {
    variable program ngspice
    variable running 0
    variable pending {}
    variable finished {}
}

# workers

proc eldref::ngspice::workers {} {
    global env
    if {[info exists env(ELDREF_JOBS)] && $env(ELDREF_JOBS) ne ""} {
        set count $env(ELDREF_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "ELDREF_JOBS is '$count', it must be a whole number of workers"
        }
        return $count
    }

    # Half the cores, rounded up, leave the rest to the other runs of a shared machine. nproc
    # counts OMP_NUM_THREADS, which start sets to 1 for every run after the first.
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        error "cannot count the cores with nproc ($count); set ELDREF_JOBS to the number of workers"
    }
    set count [string trim $count]
    if {![string is integer -strict $count] || $count < 1} {
        error "nproc gave '$count', not a number of cores; set ELDREF_JOBS to the number of workers"
    }
    return [expr {($count + 1) / 2}]
}

# The kit's spinit sets the nf and W convention and skips the model checks, so every
# run folder gets a copy of it as .spiceinit. ngspice runs two OpenMP threads by default
# whatever OMP_NUM_THREADS says, and two runs on two cores then spin against each other
# for ten times their time, so the copy asks for one thread.
proc eldref::ngspice::spinit {} {
    global env
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: the kit's models are found through PDK_ROOT and PDK"
        }
    }
    set path [file join $env(PDK_ROOT) $env(PDK) libs.tech combined spinit]
    if {![file readable $path]} {
        error "no ngspice set-up at $path: PDK_ROOT and PDK do not name an installed kit"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return "$text\nset num_threads=1\n"
}

proc eldref::ngspice::library {} {
    global env
    spinit
    return [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
}

# runs

# runs is a dict of run name and deck text. Each run gets its own folder under folder,
# and at most one ngspice process a worker runs at a time. The result is a dict of run
# name and log text. Any failed run stops the whole set with an error naming it.
proc eldref::ngspice::run_all {folder runs {count 0}} {
    variable running
    variable pending
    variable finished
    if {$count < 1} {
        set count [workers]
    }
    set init [spinit]
    set pending {}
    set finished {}
    set running 0
    dict for {name deck} $runs {
        set directory [file join $folder $name]
        file delete -force $directory
        file mkdir $directory
        write_file [file join $directory .spiceinit] $init
        write_file [file join $directory deck.sp] $deck
        lappend pending $name $directory
    }

    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $count && [llength $pending] > 0} {
            set pending [lassign $pending name directory]
            start $name $directory
        }
        if {$running > 0} {
            vwait ::eldref::ngspice::running
        }
    }

    set failures {}
    set logs {}
    dict for {name result} $finished {
        lassign $result status log
        dict set logs $name $log
        set problem [problem $status $log]
        if {$problem ne ""} {
            lappend failures "$name ($problem, see [file join $folder $name run.log])"
        }
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join $failures {; }]"
    }
    return $logs
}

proc eldref::ngspice::start {name directory} {
    variable program
    variable running
    global env
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $directory
    if {[catch {open [list |$program -b deck.sp 2>@1] r} channel]} {
        cd $here
        variable finished
        dict set finished $name [list "cannot start $program: $channel" ""]
        return
    }
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list eldref::ngspice::collect $name $directory $channel]
    incr running
    variable output
    set output($name) ""
}

proc eldref::ngspice::collect {name directory channel} {
    variable output
    variable finished
    variable running
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status "$message"
        }
    }
    write_file [file join $directory run.log] $output($name)
    dict set finished $name [list $status $output($name)]
    unset output($name)
    incr running -1
}

# failure patterns

# ngspice goes on after many errors and may still exit with status 0, so the log is
# read for them too.
proc eldref::ngspice::problem {status log} {
    if {$status ne "0"} {
        if {[string is integer -strict $status]} {
            return "exit status $status"
        }
        return $status
    }
    set patterns {
        {^\s*Error\M}
        {\merror:}
        {[Cc]ould not find}
        {no such vector}
        {[Ss]ingular matrix}
        {[Tt]imestep too small}
        {[Gg]min stepping failed}
        {[Ss]ource stepping failed}
        {simulation\(s\) aborted}
        {[Uu]nknown (model|subckt|parameter)}
        {^\s*Warning: .*(not found|unknown|ignored)}
    }
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                return "log says: [string trim $line]"
            }
        }
    }
    return ""
}

# printed figures

# Reads each name from "name = number" lines; a missing, doubled or unparsable figure
# is an error.
proc eldref::ngspice::figures {log names} {
    set values {}
    foreach name $names {
        set found [regexp -all -line -inline "^\[ \t\]*[quote $name]\[ \t\]*=\[ \t\]*(\\S+)\[ \t\]*\$" $log]
        if {[llength $found] == 0} {
            error "no figure '$name' in the ngspice log"
        }
        if {[llength $found] > 2} {
            error "figure '$name' is printed [expr {[llength $found] / 2}] times in the ngspice log"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                [string match -nocase *inf* $value]} {
            error "figure '$name' is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a header of column
# names, then rows of numbers. Returns a dict of column name and list of values.
proc eldref::ngspice::columns {path names} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set header [lindex $lines 0]
    set positions {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "$path has no column '$name'"
        }
        dict set positions $name $position
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path:$number: [llength $line] values, the header names [llength $header]"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        dict for {name position} $positions {
            dict lappend data $name [lindex $line $position]
        }
    }
    return $data
}

# netlists

# Lines of a netlist file with continuation lines joined to the line they continue.
proc eldref::ngspice::netlist_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {[ \t]*\n[ \t]*\+[ \t]*} $text { } text
    split $text \n
}

# Pins of a subcircuit, in order, without its parameters; an error where it is not defined.
proc eldref::ngspice::subckt_pins {lines name} {
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $tokens 0] .subckt]
                && [string equal -nocase [lindex $tokens 1] $name]} {
            return [lsearch -all -inline -not -glob [lrange $tokens 2 end] *=*]
        }
    }
    error "no subcircuit $name in the netlist"
}

# The ngspice name of net for an instance of cell whose pins connect to nodes. A pin gives
# its outer node, a net of cell gives instance.net, and any other net is looked for among the
# inner nets of the subcircuits below, one level at a time, and must lie in exactly one of
# them at the first level that holds it.
proc eldref::ngspice::node_path {lines cell instance nodes net} {
    set definitions [eldref::loop::definitions $lines]
    set key [string tolower $cell]
    if {![dict exists $definitions $key]} {
        error "no subcircuit $cell in the netlist"
    }
    set pins [lindex [dict get $definitions $key] 1]
    if {[llength $pins] != [llength $nodes]} {
        error "$cell has [llength $pins] pins, against [llength $nodes] nodes of $instance"
    }
    set position [lsearch -exact -nocase $pins $net]
    if {$position >= 0} {
        return [lindex $nodes $position]
    }

    set level [list [string tolower $instance] $key]
    while {[llength $level] > 0} {
        set found {}
        set next {}
        foreach {path model} $level {
            lassign [dict get $definitions $model] -> pins body
            foreach line $body {
                lassign [element_nodes $line] name element_nodes child
                set candidate [string tolower $path.$net]
                if {[lsearch -exact -nocase $element_nodes $net] >= 0
                        && [lsearch -exact -nocase $pins $net] < 0 && $candidate ni $found} {
                    lappend found $candidate
                }
                if {$child ne "" && [dict exists $definitions [string tolower $child]]} {
                    lappend next [string tolower $path.$name] [string tolower $child]
                }
            }
        }
        if {[llength $found] == 1} {
            return [lindex $found 0]
        }
        if {[llength $found] > 1} {
            error "net $net lies in more than one subcircuit of $cell: [join $found {, }]"
        }
        set level $next
    }
    error "no net $net in $cell or in any subcircuit below it"
}

# Name, nodes and subcircuit of an element line; a two-terminal element has its first two
# words as nodes, and only a subcircuit call names a subcircuit.
proc eldref::ngspice::element_nodes {line} {
    lassign [eldref::loop::element $line] kind name nodes child
    switch -- $kind {
        m {
            return [list $name $nodes ""]
        }
        x {
            return [list $name $nodes $child]
        }
    }
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase {[rclvibd]*} $name]} {
        return [list $name [lsearch -all -inline -not -glob [lrange $words 1 2] *=*] ""]
    }
    return [list $name {} ""]
}

proc eldref::ngspice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc eldref::ngspice::quote {text} {
    regsub -all {[][\\.^$*+?(){}|]} $text {\\&}
}

proc eldref::ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
