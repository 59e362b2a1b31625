namespace eval eldref::spec {
    variable layout {
        name {}
        kit {}
        supply {min_v max_v}
        temperature {min_c max_c}
        vref_v {}
        current {pnp_ua budget_ua}
        n {}
        resistor {}
    }
    variable kit sky130A
    variable vdd_limit 1.95
    variable devices {
        res_high_po sky130_fd_pr__res_high_po_0p69
        res_xhigh_po sky130_fd_pr__res_xhigh_po_0p69
    }
}

proc eldref::spec::fail {file line message} {
    return -code error -errorcode {ELDREF SPEC} "$file:$line: $message"
}

proc eldref::spec::key_lines {lines} {
    set result {}
    set section {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(\s*)["']?([A-Za-z_][\w.-]*)["']?\s*:(\s|$)} $line -> indent key]} {
            continue
        }
        if {$indent eq ""} {
            set section $key
            dict lappend result $key $number
        } elseif {$section ne ""} {
            dict lappend result $section.$key $number
        }
    }
    return $result
}

proc eldref::spec::line {context dotted} {
    set lines [dict get $context lines]
    if {[dict exists $lines $dotted]} {
        return [lindex [dict get $lines $dotted] 0]
    }
    set section [lindex [split $dotted .] 0]
    if {$section ne $dotted && [dict exists $lines $section]} {
        return [lindex [dict get $lines $section] 0]
    }
    return 1
}

proc eldref::spec::refuse {context dotted message} {
    fail [dict get $context file] [line $context $dotted] $message
}

proc eldref::spec::scalar {context dotted} {
    set node [huddle get [dict get $context document] {*}[split $dotted .]]
    switch -- [huddle type $node] {
        mapping - sequence {
            refuse $context $dotted "$dotted must be a single value"
        }
        true - false {
            # yaml turns bare yes, no, on, off, y and n into booleans, so the word is lost
            refuse $context $dotted "$dotted reads as a YAML true or false, quote it if a word is meant"
        }
    }
    set value [string trim [huddle get_stripped $node]]
    if {$value eq ""} {
        refuse $context $dotted "$dotted has no value"
    }
    return $value
}

proc eldref::spec::number {context dotted} {
    set value [scalar $context $dotted]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        refuse $context $dotted "$dotted must be a number, not $value"
    }
    return $value
}

proc eldref::spec::parse {file} {
    if {[file isdirectory $file]} {
        fail $file 1 "a directory, not a specification file"
    }
    if {[catch {
        set channel [open $file r]
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
        close $channel
    } message]} {
        catch {close $channel}
        fail $file 1 "cannot read the specification: $message"
    }

    if {[catch {yaml::yaml2huddle -- $text} document]} {
        set line 1
        regexp {^line\((\d+)\):\s*(.*)} $document -> line document
        fail $file $line "not YAML: $document"
    }
    if {[huddle type $document] ne "mapping"} {
        fail $file 1 "not a YAML mapping of keys such as name, kit and supply"
    }
    return [dict create file $file document $document lines [key_lines [split $text \n]]]
}

proc eldref::spec::check_keys {context} {
    variable layout
    set document [dict get $context document]

    # yaml keeps the last of two equal keys without a word, so count them in the raw text
    dict for {dotted numbers} [dict get $context lines] {
        if {[llength $numbers] > 1} {
            fail [dict get $context file] [lindex $numbers 1] \
                "$dotted given again, first on line [lindex $numbers 0]"
        }
    }

    # unknown keys
    foreach key [huddle keys $document] {
        if {![dict exists $layout $key]} {
            refuse $context $key "unknown key $key"
        }
        set members [dict get $layout $key]
        if {![llength $members]} {
            continue
        }
        set section [huddle get $document $key]
        if {[huddle type $section] ne "mapping"} {
            refuse $context $key "$key must be a section holding [join $members { and }]"
        }
        foreach member [huddle keys $section] {
            if {$member ni $members} {
                refuse $context $key.$member "unknown key $key.$member"
            }
        }
    }

    # missing keys
    dict for {key members} $layout {
        if {![huddle exists $document $key]} {
            refuse $context $key "missing key $key"
        }
        foreach member $members {
            if {![huddle exists $document $key $member]} {
                refuse $context $key.$member "missing key $key.$member"
            }
        }
    }
}

proc eldref::spec::read {file} {
    variable kit
    variable vdd_limit
    variable devices

    set context [parse $file]
    check_keys $context

    # name and kit
    set name [scalar $context name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        refuse $context name "name $name is not a cell name: letters, digits and underscores, starting with a letter"
    }
    set given_kit [scalar $context kit]
    if {$given_kit ne $kit} {
        refuse $context kit "kit $given_kit is not a kit this tool sizes for, only $kit"
    }

    # supply window
    set vdd_min [number $context supply.min_v]
    set vdd_max [number $context supply.max_v]
    if {$vdd_min <= 0} {
        refuse $context supply.min_v "supply.min_v $vdd_min V must be above 0 V"
    }
    if {$vdd_min >= $vdd_max} {
        refuse $context supply.min_v "supply.min_v $vdd_min V must be below supply.max_v $vdd_max V"
    }
    if {$vdd_max > $vdd_limit} {
        refuse $context supply.max_v "supply.max_v $vdd_max V is above $vdd_limit V: the 1.8 V devices are modelled only up to $vdd_limit V, and power-down puts the whole supply across them (design review R7)"
    }

    # temperature range
    set temp_min [number $context temperature.min_c]
    set temp_max [number $context temperature.max_c]
    if {$temp_min >= $temp_max} {
        refuse $context temperature.min_c "temperature.min_c $temp_min C must be below temperature.max_c $temp_max C"
    }

    # reference and currents
    foreach {dotted unit} {vref_v V current.pnp_ua uA current.budget_ua uA} {
        set value [number $context $dotted]
        if {$value <= 0} {
            refuse $context $dotted "$dotted $value $unit must be above 0 $unit"
        }
        set given($dotted) $value
    }

    # pnp ratio
    set n [number $context n]
    if {![string is integer -strict $n]} {
        refuse $context n "n must be a whole number of units, not $n"
    }
    if {$n == 1} {
        refuse $context n "n = 1 gives no PTAT voltage: delta VF = Vt ln n is zero for one unit"
    }
    if {$n != 8} {
        refuse $context n "n = $n cannot be placed: the PNP array puts one Q1 in the middle of a 5 x 5 array with eight Q8 around it, so n is 8"
    }

    # resistor
    set resistor [scalar $context resistor]
    if {![dict exists $devices $resistor]} {
        refuse $context resistor "resistor $resistor must be one of [join [dict keys $devices] { or }]"
    }

    return [dict create \
        name $name \
        kit $given_kit \
        vdd_min [expr {double($vdd_min)}] \
        vdd_max [expr {double($vdd_max)}] \
        temp_min [expr {double($temp_min)}] \
        temp_max [expr {double($temp_max)}] \
        vref [expr {double($given(vref_v))}] \
        pnp_current [expr {$given(current.pnp_ua) / 1e6}] \
        budget_current [expr {$given(current.budget_ua) / 1e6}] \
        n [expr {int($n)}] \
        resistor $resistor \
        device [dict get $devices $resistor] \
        file $file]
}

# A window's name key must equal its file name, because make finds a window by its file name
# while the tool writes views/NAME.sizing.yaml and build/NAME by the name key.
proc eldref::spec::read_window {file} {
    set spec [read $file]
    set name [dict get $spec name]
    set stem [file rootname [file tail $file]]
    if {$name ne $stem} {
        refuse [parse $file] name "name $name differs from the file name [file tail $file]; make builds\
            a window by its file name, so set name to $stem or rename the file to $name.yaml"
    }
    return $spec
}
