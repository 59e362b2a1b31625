namespace eval eldref::loop {
    variable transistor {^sky130_fd_pr__(special_)?[np]fet}
}

proc eldref::loop::words {line} {
    regexp -all -inline {\S+} $line
}

# subcircuits

# Definitions of a netlist as a dict of lower-case name and {name pins body}, where body
# holds the element lines between .subckt and .ends.
proc eldref::loop::definitions {lines} {
    set definitions {}
    set inside ""
    set number 0
    foreach line $lines {
        incr number
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "line $number: .subckt [lindex $words 1] inside $inside; nested subcircuits are not read"
            }
            set inside [lindex $words 1]
            set pins [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            set body {}
        } elseif {$first eq ".ends"} {
            if {$inside eq ""} {
                error "line $number: .ends without .subckt"
            }
            dict set definitions [string tolower $inside] [list $inside $pins $body]
            set inside ""
        } elseif {$inside ne "" && $first ne "" && ![string match {[*$;]*} $first]} {
            lappend body $line
        }
    }
    if {$inside ne ""} {
        error "subcircuit $inside has no .ends"
    }
    return $definitions
}

# Nodes, model and parameters of an element line. Only transistors and subcircuit calls
# are taken apart, since they are all that the cut changes.
proc eldref::loop::element {line} {
    set words [words $line]
    set name [lindex $words 0]
    set rest [lrange $words 1 end]
    switch -- [string tolower [string index $name 0]] {
        m {
            return [list m $name [lrange $rest 0 3] [lindex $rest 4] [lrange $rest 5 end]]
        }
        x {
            set first [lsearch -glob $rest *=*]
            if {$first < 0} {
                set first [llength $rest]
            }
            if {$first < 2} {
                error "'$line' names no nodes and subcircuit"
            }
            return [list x $name [lrange $rest 0 $first-2] [lindex $rest $first-1] [lrange $rest $first end]]
        }
    }
    return [list other $name {} {} {}]
}

proc eldref::loop::is_transistor {kind model} {
    variable transistor
    expr {$kind eq "m" || ($kind eq "x" && [regexp -nocase $transistor $model])}
}

# Total gate width of a transistor line, W being the width of all fingers together as the
# kit's ngspice set-up takes it, times its multipliers.
proc eldref::loop::gate {name model parameters} {
    set values [dict create m 1 mult 1]
    foreach parameter $parameters {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $parameter -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key {w l m mult} {
        if {![dict exists $values $key]} {
            error "$name has no $key"
        }
        set value [string trim [dict get $values $key] {'"{}}]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name has $key=[dict get $values $key], which is not a plain positive number"
        }
        dict set values $key $value
    }
    list [string tolower $model] [dict get $values l] \
        [expr {[dict get $values w] * [dict get $values m] * [dict get $values mult]}]
}

# the cut

# Copies cell so that every transistor gate on one of nets, at any depth, moves to a node of
# its own. The copy is named name and has the cell's pins, then for each net the net itself
# and two load nodes: one for the gates inside instances of the subcircuit apart, one for
# all others. The result is the netlist with the new subcircuits added and a list of the moved gates,
# each as {net load path model length width}.
proc eldref::loop::cut {lines cell name nets {apart eldref_opamp}} {
    set definitions [definitions $lines]
    set key [string tolower $cell]
    if {![dict exists $definitions $key]} {
        error "no subcircuit $cell in the netlist"
    }
    lassign [dict get $definitions $key] cell pins body
    foreach net $nets {
        if {[lsearch -exact -nocase $pins $net] >= 0} {
            error "$net is a pin of $cell, not a net inside it"
        }
    }

    set loads {}
    foreach net $nets {
        dict set loads [string tolower $net] [list ${net}_LOAD ${net}_OPAMP_LOAD]
    }
    set variants {}
    set moved {}
    set found {}
    set text {}
    foreach line $body {
        lassign [element $line] kind element_name nodes model parameters
        if {[is_transistor $kind $model]} {
            set gate [string tolower [lindex $nodes 1]]
            if {[dict exists $loads $gate]} {
                set load [lindex [dict get $loads $gate] 0]
                lappend moved [list [lindex $nodes 1] $load $element_name {*}[eldref::loop::gate $element_name $model $parameters]]
                set line [replace_node $line $element_name 2 $load]
            }
        } elseif {$kind eq "x" && [dict exists $definitions [string tolower $model]]} {
            set positions {}
            set extra {}
            foreach node $nodes position [lsequence [llength $nodes]] {
                if {[dict exists $loads [string tolower $node]]} {
                    lassign [dict get $loads [string tolower $node]] load opamp_load
                    lappend positions $position
                    lappend extra [expr {[string equal -nocase $model $apart] ? $opamp_load : $load}]
                }
            }
            if {[llength $positions] > 0} {
                set child_pins [lindex [dict get $definitions [string tolower $model]] 1]
                if {[llength $child_pins] != [llength $nodes]} {
                    error "$element_name connects [llength $nodes] nodes to $model, which has [llength $child_pins] pins"
                }
                lassign [variant $definitions $model $positions $element_name variants] variant inner
                foreach record $inner {
                    set record [lassign $record position]
                    set index [lsearch -exact $positions $position]
                    lappend moved [list [lindex $nodes $position] [lindex $extra $index] {*}$record]
                }
                if {[llength $inner] > 0} {
                    set line [join [concat $element_name $nodes $extra $variant $parameters]]
                }
            }
        }
        foreach node $nodes {
            dict set found [string tolower $node] 1
        }
        lappend text $line
    }
    foreach net $nets {
        if {![dict exists $found [string tolower $net]]} {
            error "no net $net in $cell"
        }
    }

    set node_list {}
    foreach net $nets {
        lappend node_list $net {*}[dict get $loads [string tolower $net]]
    }
    set output $lines
    dict for {variant_key definition} $variants {
        lappend output {*}$definition
    }
    lappend output [join [concat .subckt $name $pins $node_list]] {*}$text ".ends $name"
    list [join $output \n] $moved
}

proc eldref::loop::lsequence {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Puts node in place of the element's node at position, counting from 1.
proc eldref::loop::replace_node {line name position node} {
    set words [words $line]
    if {![string equal $name [lindex $words 0]]} {
        error "cannot read element $name"
    }
    join [lreplace $words $position $position $node]
}

# Copy of subcircuit model in which the gates on the pins at positions move to new pins
# appended in the same order. Returns the copy's name and its moved gates, each as
# {pin_position path model length width}. A copy that moves no gate is not kept, and its
# instance stays as it was.
proc eldref::loop::variant {definitions model positions path variants_name} {
    upvar 1 $variants_name variants
    lassign [dict get $definitions [string tolower $model]] model pins body
    set name [string tolower ${model}_cut_[join $positions _]]
    set loads {}
    set new_pins {}
    foreach position $positions {
        set pin [lindex $pins $position]
        set load ${pin}_LOAD
        if {[lsearch -exact -nocase $pins $load] >= 0} {
            error "$model already has a pin $load"
        }
        dict set loads [string tolower $pin] [list $load $position]
        lappend new_pins $load
    }

    set moved {}
    set text {}
    foreach line $body {
        lassign [element $line] kind element_name nodes child parameters
        if {[is_transistor $kind $child]} {
            set gate [string tolower [lindex $nodes 1]]
            if {[dict exists $loads $gate]} {
                lassign [dict get $loads $gate] load position
                lappend moved [list $position $path.$element_name {*}[gate $path.$element_name $child $parameters]]
                set line [replace_node $line $element_name 2 $load]
            }
        } elseif {$kind eq "x" && [dict exists $definitions [string tolower $child]]} {
            set inner_positions {}
            set extra {}
            set owners {}
            foreach node $nodes position [lsequence [llength $nodes]] {
                if {[dict exists $loads [string tolower $node]]} {
                    lassign [dict get $loads [string tolower $node]] load owner
                    lappend inner_positions $position
                    lappend extra $load
                    lappend owners $owner
                }
            }
            if {[llength $inner_positions] > 0} {
                set child_pins [lindex [dict get $definitions [string tolower $child]] 1]
                if {[llength $child_pins] != [llength $nodes]} {
                    error "$path.$element_name connects [llength $nodes] nodes to $child, which has [llength $child_pins] pins"
                }
                lassign [variant $definitions $child $inner_positions $path.$element_name variants] copy inner
                foreach record $inner {
                    set record [lassign $record inner_position]
                    lappend moved [list [lindex $owners [lsearch -exact $inner_positions $inner_position]] {*}$record]
                }
                if {[llength $inner] > 0} {
                    set line [join [concat $element_name $nodes $extra $copy $parameters]]
                }
            }
        }
        lappend text $line
    }
    if {[llength $moved] > 0 && ![dict exists $variants $name]} {
        dict set variants $name [list [join [concat .subckt $name $pins $new_pins]] {*}$text ".ends $name"]
    }
    list $name $moved
}

# Moved gate width for each transistor model and length, as a sorted list, for comparing two
# netlists of one cell whose transistors may be split into fingers differently.
proc eldref::loop::signature {moved} {
    set widths {}
    foreach record $moved {
        lassign $record net load path model length width
        set key [list [string tolower $net] $model [format %.4g $length]]
        dict set widths $key [expr {[dict exists $widths $key] ? [dict get $widths $key] + $width : $width}]
    }
    set result {}
    foreach key [lsort [dict keys $widths]] {
        lappend result [list {*}$key [format %.4f [dict get $widths $key]]]
    }
    return $result
}

# margins

# Phase margin at the first fall of the loop gain through 0 dB, and gain margin at the first
# fall of the unwrapped phase through -180 degrees, by linear interpolation between points.
# The phase must start within 90 degrees of 0, which is what a loop with negative feedback
# at DC does.
proc eldref::loop::margins {frequencies gains phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count || [llength $phases] != $count} {
        error "[llength $frequencies] frequencies against [llength $gains] gains and [llength $phases] phases"
    }
    foreach list [list $frequencies $gains $phases] {
        foreach value $list {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "'$value' is not a number"
            }
        }
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $frequencies $index] <= [lindex $frequencies $index-1]} {
            error "frequencies do not rise at point $index"
        }
    }
    if {abs([lindex $phases 0]) > 90} {
        error "the phase starts at [lindex $phases 0] degrees, not near 0"
    }

    set crossover [fall $frequencies $gains 0]
    if {$crossover eq ""} {
        error "the loop gain never falls through 0 dB"
    }
    set phase_crossover [fall $frequencies $phases -180]
    if {$phase_crossover eq ""} {
        error "the phase never falls through -180 degrees up to [lindex $frequencies end] Hz"
    }
    dict create crossover_hz $crossover \
        phase_margin_deg [expr {180 + [at $frequencies $phases $crossover]}] \
        phase_crossover_hz $phase_crossover \
        gain_margin_db [expr {-[at $frequencies $gains $phase_crossover]}]
}

# first frequency at which values fall through level, on a logarithmic frequency axis
proc eldref::loop::fall {frequencies values level} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {$before >= $level && $after < $level} {
            set low [expr {log10([lindex $frequencies $index-1])}]
            set high [expr {log10([lindex $frequencies $index])}]
            return [expr {10 ** ($low + ($high - $low) * ($before - $level) / ($before - $after))}]
        }
    }
    return ""
}

proc eldref::loop::at {frequencies values frequency} {
    set target [expr {log10($frequency)}]
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set low [expr {log10([lindex $frequencies $index-1])}]
        set high [expr {log10([lindex $frequencies $index])}]
        if {$target >= $low && $target <= $high} {
            set before [lindex $values $index-1]
            set after [lindex $values $index]
            return [expr {$before + ($after - $before) * ($target - $low) / ($high - $low)}]
        }
    }
    error "$frequency Hz lies outside the sweep"
}

# count of instances of model directly inside cell
proc eldref::loop::instances {lines cell model} {
    set definitions [definitions $lines]
    if {![dict exists $definitions [string tolower $cell]]} {
        error "no subcircuit $cell in the netlist"
    }
    set count 0
    foreach line [lindex [dict get $definitions [string tolower $cell]] 2] {
        lassign [element $line] kind name nodes child
        if {$kind eq "x" && [string equal -nocase $child $model]} {
            incr count
        }
    }
    return $count
}
