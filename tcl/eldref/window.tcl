namespace eval eldref::window {
    variable default_window {1.4 1.95}
    variable default_temperatures {-40 125}
    variable typical 1.8
    variable line_points 12
    variable temp_step 5
    variable escapes {b \b t \t n \n f \f r \r \" \" \\ \\}
}

proc eldref::window::fail {number message} {
    return -code error -errorcode {ELDREF LIMITS} "line $number: $message"
}

proc eldref::window::volts {value} {
    return [expr {double($value)}]
}

# toml values
proc eldref::window::value {text} {
    set text [string trimleft $text " \t"]
    switch -- [string index $text 0] {
        \" {
            return [basic_string $text]
        }
        ' {
            set end [string first ' $text 1]
            if {$end < 0} {
                error "string not closed on its line"
            }
            return [list [string range $text 1 $end-1] [string range $text $end+1 end]]
        }
        \[ {
            return [inline_array $text]
        }
        \{ {
            return [inline_table $text]
        }
    }

    if {[regexp {^(true|false)(.*)$} $text -> word rest] && ![regexp {^[\w.]} $rest]} {
        return [list $word $rest]
    }

    if {[regexp {^([+-]?)(\d+(?:_\d+)*)(\.\d+(?:_\d+)*)?([eE][+-]?\d+(?:_\d+)*)?(.*)$} \
            $text -> sign whole fraction exponent rest] && ![regexp {^[\w.:-]} $rest]} {
        if {[string length $whole] > 1 && [string index $whole 0] eq "0"} {
            error "number $sign$whole$fraction$exponent has a leading zero"
        }
        set digits [string map {_ {}} $sign$whole$fraction$exponent]
        if {$fraction eq "" && $exponent eq ""} {
            return [list [expr {wide($digits)}] $rest]
        }
        return [list [expr {double($digits)}] $rest]
    }

    if {$text eq ""} {
        error "no value"
    }
    error "not a string, number, boolean, array or inline table: [string range $text 0 29]"
}

proc eldref::window::basic_string {text} {
    variable escapes
    set result ""
    set position 1
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        incr position
        if {$char eq "\""} {
            return [list $result [string range $text $position end]]
        }
        if {$char ne "\\"} {
            append result $char
            continue
        }

        # escapes
        set escape [string index $text $position]
        incr position
        if {[dict exists $escapes $escape]} {
            append result [dict get $escapes $escape]
            continue
        }
        if {$escape ni {u U}} {
            error "unknown escape \\$escape in a string"
        }
        set digits [dict get {u 4 U 8} $escape]
        if {![regexp "^\[0-9A-Fa-f\]{$digits}" [string range $text $position end] hex]} {
            error "\\$escape needs $digits hex digits"
        }
        append result [format %c [scan $hex %x]]
        incr position $digits
    }
    error "string not closed on its line"
}

proc eldref::window::inline_array {text} {
    set result {}
    set rest [string range $text 1 end]
    while 1 {
        set rest [string trimleft $rest " \t"]
        if {$rest eq ""} {
            error "array not closed on its line"
        }
        if {[string index $rest 0] eq "\]"} {
            return [list $result [string range $rest 1 end]]
        }
        lassign [value $rest] item rest
        lappend result $item
        set rest [string trimleft $rest " \t"]
        switch -- [string index $rest 0] {
            , {
                set rest [string range $rest 1 end]
            }
            \] - "" {
            }
            default {
                error "expected , or \] in an array, found [string range $rest 0 19]"
            }
        }
    }
}

proc eldref::window::inline_table {text} {
    set result {}
    set rest [string trimleft [string range $text 1 end] " \t"]
    if {[string index $rest 0] eq "\}"} {
        return [list $result [string range $rest 1 end]]
    }
    while 1 {
        if {![regexp {^[ \t]*([A-Za-z0-9_-]+)[ \t]*=(.*)$} $rest -> key rest]} {
            error "expected key = value in an inline table, found [string range [string trim $rest] 0 19]"
        }
        if {[dict exists $result $key]} {
            error "$key given twice in one inline table"
        }
        lassign [value $rest] item rest
        dict set result $key $item
        set rest [string trimleft $rest " \t"]
        switch -- [string index $rest 0] {
            , {
                set rest [string range $rest 1 end]
            }
            \} {
                return [list $result [string range $rest 1 end]]
            }
            "" {
                error "inline table not closed on its line"
            }
            default {
                error "expected , or \} in an inline table, found [string range $rest 0 19]"
            }
        }
    }
}

# Keys before the first [[...]] come back as a table of kind top. Numbers are
# read into Tcl numbers, so 1.70 and 1.7 read the same.
proc eldref::window::parse {text} {
    set tables {}
    set kind top
    set keys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            lappend tables [list $kind $keys]
            set kind $name
            set keys {}
            continue
        }

        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
            fail $number "not a key = value, a \[\[table\]\] or a comment: [string trim $line]"
        }
        if {[dict exists $keys $key]} {
            fail $number "$key given twice in one table"
        }
        if {[catch {value $rest} result]} {
            fail $number "$key: $result"
        }
        lassign $result item rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            fail $number "$key: more after the value: [string trim $rest]"
        }
        dict set keys $key $item
    }
    lappend tables [list $kind $keys]
    return $tables
}

proc eldref::window::supply {number text vdd_min vdd_max} {
    variable default_window
    variable typical
    lassign $default_window low high
    if {![string is double -strict $text]} {
        fail $number "supply $text is not a number"
    }
    if {$text == $low} {
        return [volts $vdd_min]
    }
    if {$text == $high} {
        return [volts $vdd_max]
    }

    # Clamp the typical 1.8 V into the window: a window of 1.85 to 1.95 V must
    # never be judged below its low end, not even at tt or in tc (design review V6).
    if {$text == $typical} {
        return [volts [expr {min(max($typical, $vdd_min), $vdd_max)}]]
    }
    fail $number "supply $text V is neither end of the default window, $low V or $high V, nor the typical $typical V"
}

proc eldref::window::limits {text vdd_min vdd_max} {
    variable default_window

    # window ends
    foreach {name value} [list VDD_MIN $vdd_min VDD_MAX $vdd_max] {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value] || $value <= 0} {
            error "$name $value is not a supply in volts"
        }
    }
    if {$vdd_min >= $vdd_max} {
        error "VDD_MIN $vdd_min V must be below VDD_MAX $vdd_max V"
    }
    set vdd_min [volts $vdd_min]
    set vdd_max [volts $vdd_max]
    lassign $default_window low high
    set pattern "(^|\[^0-9.\])[string map {. \.} "[volts $low] to [volts $high]"] V"
    set range "[volts $vdd_min] to [volts $vdd_max] V"

    # read before rewriting, so that a garbled default is refused by its line
    parse $text

    # corners, at supplies and about texts
    set lines {}
    set kind top
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_-]+)\s*\]\]} $line -> name]} {
            set kind $name
        } elseif {$kind eq "corner" && [regexp {^(\s*vdd\s*=\s*)([^\s#]+)(.*)$} $line -> head given tail]} {
            set line $head[supply $number $given $vdd_min $vdd_max]$tail
        } elseif {[regexp {^(\s*at\s*=.*\mvdd\s*=\s*\[)([^\]]*)(\].*)$} $line -> head given tail]} {
            # a supply that the window moves onto another is judged once
            set supplies {}
            foreach item [split $given ,] {
                if {[string trim $item] ne ""} {
                    set moved [supply $number [string trim $item] $vdd_min $vdd_max]
                    if {$moved ni $supplies} {
                        lappend supplies $moved
                    }
                }
            }
            set line $head[join $supplies {, }]$tail
        } elseif {[regexp {^\s*about\s*=} $line]} {
            regsub -all $pattern $line "\\1$range" line
        }
        lappend lines $line
    }

    # window comment above the first comment or table
    if {$vdd_min != $low || $vdd_max != $high} {
        set at [lsearch -regexp $lines {^\s*(#|\[)}]
        if {$at < 0} {
            set at [llength $lines]
        }
        set lines [linsert $lines $at "# supply window $range, with the rows of the default window" ""]
    }
    return [join $lines \n]
}

# benches

# The line bench's supplies, evenly spread with both ends as the specification gives them,
# so that the last point is the top supply exactly.
proc eldref::window::supplies {vdd_min vdd_max} {
    variable line_points
    set last [expr {$line_points - 1}]
    set result [list [volts $vdd_min]]
    for {set point 1} {$point < $last} {incr point} {
        lappend result [format %.6g [expr {$vdd_min + ($vdd_max - $vdd_min) * $point / double($last)}]]
    }
    lappend result [volts $vdd_max]
}

# The temp bench's temperatures in steps of temp_step, or of step, from the bottom of the range,
# with the top as the last point, however short the last step, so that the box spans the range.
proc eldref::window::temperatures {temp_min temp_max {step ""}} {
    variable temp_step
    if {$step eq ""} {
        set step $temp_step
    }
    if {![string is double -strict $step] || !($step > 0) || [regexp -nocase {inf|nan} $step]} {
        error "a temperature step of $step C is not a positive number"
    }
    foreach {name value} [list temp_min $temp_min temp_max $temp_max] {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$name $value is not a temperature in C"
        }
    }
    if {$temp_min >= $temp_max} {
        error "temp_min $temp_min C must be below temp_max $temp_max C"
    }
    set result {}
    for {set point 0} {$temp_min + $point * $step < $temp_max - 1e-9} {incr point} {
        lappend result [format %.6g [expr {$temp_min + $point * $step}]]
    }
    lappend result [format %.6g [expr {double($temp_max)}]]
}

# The line and temp benches of the default window are the templates; another window's
# copies take its own supply and temperature ends, read from its specification.
proc eldref::window::benches {spec template_folder output_folder} {
    variable default_window
    variable default_temperatures
    set replacements [dict create \
        line.sp [list "set supplies = ( [supplies {*}$default_window] )\n" \
            "set supplies = ( [supplies [dict get $spec vdd_min] [dict get $spec vdd_max]] )\n"] \
        temp.sp [list "set temperatures = ( [temperatures {*}$default_temperatures] )\n" \
            "set temperatures = ( [temperatures [dict get $spec temp_min] [dict get $spec temp_max]] )\n"]]
    file mkdir $output_folder
    set written {}
    dict for {deck pairs} $replacements {
        set path [file join $template_folder $deck]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach {old new} $pairs {
            if {[string first $old $text] < 0} {
                error "$path holds no '[string trim $old]' to set to the window's ends"
            }
            set text [string map [list $old $new] $text]
        }
        set output [file join $output_folder $deck]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
        lappend written $output
    }
    return $written
}

# sign-off configuration of a window, with the cells and benches built for it
proc eldref::window::configuration {name limits folder source} {
    set lines [list "# written by bin/eldref window from $source" "include = \"$limits\"" "name = \"$name\"" "" \
        {[library]} \
        {cells = ["eldref_pnp_array", "eldref_res_array", "eldref_opamp", "eldref_mirror", "eldref_startup", "eldref_cap_cc", "eldref_cap_co", "eldref_bgr"]} \
        "layout = \"$folder/gds/{cell}.gds\"" "schematic = \"$folder/netlist/{cell}.spice\"" ""]
    foreach {cell drawn ports} {
        eldref_pnp_array 1 "E1 E8 EREF VSS"
        eldref_res_array 1 "VA VB E8 VREF VSS"
        eldref_opamp 0 "VDD VSS INP INN OUT NB KICK"
        eldref_mirror 1 "VDD VSS MG CG NB VA VB VREF"
        eldref_startup 0 "VDD VSS PD VA EREF MG CG NB VREF KICK"
        eldref_cap_cc 1 "MG VDD"
        eldref_cap_co 1 "VREF VSS"
        eldref_bgr 0 "VDD VSS VREF PD"
    } {
        lappend lines {[[cell]]} "name = \"$cell\""
        if {!$drawn} {
            lappend lines {layout = ""}
        }
        lappend lines "ports = \"$ports\"" ""
    }
    foreach {bench deck} [list dc benches/dc.sp temp $folder/benches/temp.sp line $folder/benches/line.sp \
            psrr benches/psrr.sp supply benches/supply.sp noise benches/noise.sp] {
        lappend lines {[[bench]]} "name = \"$bench\"" "deck = \"$deck\""
        # signoff refuses a figure below 0.1 mV as lacking its prefix unless it is listed here
        switch -- $bench {
            line {
                lappend lines {as_printed = ["dvref_mv"]}
            }
            supply {
                lappend lines {as_printed = ["idd_pd_ua", "vref_pd_mv"]}
            }
        }
        lappend lines ""
    }
    foreach {bench command} [list \
        startup "tclsh benches/startup.tcl" \
        startup_mc "tclsh benches/startup.tcl -window 0.55 0.65 -state ramp" \
        loop "tclsh benches/loop.tcl -schematic $folder/netlist/eldref_bgr.spice"] {
        lappend lines {[[bench]]} "name = \"$bench\"" "command = \"$command\"" {cell = "eldref_bgr"} ""
    }
    set lines [lrange $lines 0 end-1]
    if {[string match signoff/* $limits]} {
        lappend lines "" {[[rebuilt]]} "committed = \"signoff/$name.toml\"" "built = \"$folder/$name.toml\""
    }
    return [join $lines \n]\n
}
