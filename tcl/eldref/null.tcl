namespace eval eldref::null {
    variable passes 8
    variable tolerance 1e-6
    variable nominal 0.6
}

# Newton steps on R2/R3 until the fitted slope of VREF is below tolerance. simulate is a
# command prefix that takes R2/R3 and returns a dict with slope in V/K. The first step
# uses the derivative from the equations, later ones the secant of the last two passes.
proc eldref::null::solve {simulate ratio derivative {report puts}} {
    variable passes
    variable tolerance
    set history {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set result [{*}$simulate $ratio]
        if {![dict exists $result slope] || ![string is double -strict [dict get $result slope]]} {
            error "the null's simulation at R2/R3 = $ratio gave no slope"
        }
        set slope [dict get $result slope]
        lappend history [list $ratio $slope]
        {*}$report [format "null: pass %d, R2/R3 = %.5f, slope %+.3f uV/C" $pass $ratio [expr {$slope * 1e6}]]
        if {abs($slope) < $tolerance} {
            return [dict create ratio $ratio slope $slope passes $pass history $history result $result]
        }
        if {$pass > 1} {
            lassign [lindex $history end-1] last_ratio last_slope
            if {$ratio == $last_ratio || $slope == $last_slope} {
                error "the null stalled at R2/R3 = $ratio with a slope of [format %.3f [expr {$slope * 1e6}]] uV/C"
            }
            set derivative [expr {($slope - $last_slope) / ($ratio - $last_ratio)}]
        }
        if {$derivative == 0} {
            error "the null has no slope derivative at R2/R3 = $ratio"
        }
        set ratio [expr {$ratio - $slope / $derivative}]
    }
    error "the null did not reach [format %.3g [expr {$tolerance * 1e6}]] uV/C in $passes passes,\
        the last slope is [format %.3f [expr {$slope * 1e6}]] uV/C at R2/R3 = [lindex $history end 0]"
}

# the rounded count of R2 units with the smaller box value, from the two around the null
proc eldref::null::pick {simulate low high} {
    set below [{*}$simulate $low]
    set above [{*}$simulate $high]
    foreach result [list $below $above] {
        if {![dict exists $result box] || ![string is double -strict [dict get $result box]]} {
            error "the null's simulation of a rounded count gave no box value"
        }
    }
    if {[dict get $above box] < [dict get $below box]} {
        return [list $high $above]
    }
    return [list $low $below]
}

# straight line through VREF over temperature, and the box value over the nominal VREF
proc eldref::null::measure {temperatures values} {
    variable nominal
    set count [llength $temperatures]
    if {$count < 3 || $count != [llength $values]} {
        error "the null needs three or more temperatures with one VREF each"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach t $temperatures v $values {
        set sx [expr {$sx + $t}]
        set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $t * $t}]
        set sxy [expr {$sxy + $t * $v}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set sorted [lsort -real $values]
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    set box [expr {([lindex $sorted end] - [lindex $sorted 0]) / $nominal / $span * 1e6}]
    dict create slope $slope box $box
}

# core netlist

# eldref_bgr of a sizing with every cell below it, as xschem netlists them from the schematic scripts
proc eldref::null::core_netlist {root sizing folder} {
    global env
    file delete -force $folder
    file mkdir $folder
    set saved [array get env]
    set env(ELDREF_SIZING) [file normalize $sizing]
    set env(ELDREF_SCHEMATICS) [file normalize $folder]
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "HOME is not set, and xschem needs a ~/.xschem folder"
    }
    file mkdir [file join $env(HOME) .xschem]
    try {
        foreach script {opamp mirror startup caps bgr} {
            exec tclsh [file join $root xschem $script.tcl] 2>@1
        }
    } finally {
        unset env(ELDREF_SIZING) env(ELDREF_SCHEMATICS)
        array set env $saved
    }

    # xschem takes a child's schematic from beside its symbol, so the project's symbols are
    # copied here, and this folder comes first on the library path
    foreach symbol [glob -directory [file join $root xschem] *.sym] {
        file copy -force $symbol $folder
    }
    foreach script {pnp_array res_array} {
        set env(ELDREF_SIZING) [file normalize $sizing]
        set env(ELDREF_SCHEMATICS) [file normalize $folder]
        try {
            exec tclsh [file join $root xschem $script.tcl] 2>@1
        } finally {
            unset env(ELDREF_SIZING) env(ELDREF_SCHEMATICS)
        }
    }
    set rc [file join $folder xschemrc]
    set channel [open $rc w]
    puts $channel "source [file join $root xschem xschemrc]"
    puts $channel "set XSCHEM_LIBRARY_PATH [file normalize $folder]:\$XSCHEM_LIBRARY_PATH"
    close $channel
    exec xschem -q -x -n -s --rcfile $rc --tcl "set top_is_subckt 1; set undo_type memory" \
        -o [file normalize $folder] -N eldref_bgr.spice [file join $folder eldref_bgr.sch] 2>@1
    set path [file join $folder eldref_bgr.spice]
    if {![file readable $path]} {
        error "xschem wrote no netlist of eldref_bgr into $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach cell {eldref_bgr eldref_opamp eldref_mirror eldref_startup eldref_cap_cc eldref_cap_co
            eldref_pnp_array eldref_res_array} {
        if {![regexp -line -nocase "^\\.subckt $cell " $text]} {
            error "$path holds no subcircuit $cell"
        }
    }
    return $text
}

# The core netlist with its resistor array replaced by chains of kit strips of the given
# resistances. A resistance that is no whole number of units ends in one longer strip,
# so that it stays made of kit resistors with their own temperature coefficient.
proc eldref::null::with_resistors {netlist device unit_length unit_ohm tables kind resistances} {
    set lines [list ".subckt eldref_res_array VA VB E8 VREF VSS"]
    foreach {name top bottom} {r2a VA VSS r2b VB VSS r3 VB E8 r4 VREF VSS} {
        set lengths [strip_lengths [dict get $resistances $name] $unit_length $unit_ohm $tables $kind]
        set count [llength $lengths]
        for {set index 0} {$index < $count} {incr index} {
            set plus [expr {$index == 0 ? $top : "${name}_$index"}]
            set minus [expr {$index == $count - 1 ? $bottom : "${name}_[expr {$index + 1}]"}]
            lappend lines [format "X%s_%d %s %s VSS %s L=%.4f" $name [expr {$index + 1}] $plus $minus \
                $device [lindex $lengths $index]]
        }
    }
    lappend lines ".ends eldref_res_array"
    set kept {}
    set inside 0
    set found 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s+eldref_res_array\s} $line]} {
            set inside 1
            incr found
            lappend kept {*}$lines
            continue
        }
        if {$inside} {
            if {[regexp -nocase {^\.ends} $line]} {
                set inside 0
            }
            continue
        }
        lappend kept $line
    }
    if {$found != 1 || $inside} {
        error "the core netlist holds no single eldref_res_array to replace"
    }
    return [join $kept \n]
}

proc eldref::null::strip_lengths {resistance unit_length unit_ohm tables kind} {
    set units [expr {int(floor($resistance / $unit_ohm + 1e-9))}]
    set rest [expr {$resistance - $units * $unit_ohm}]
    if {$rest < 1e-6 * $unit_ohm} {
        return [lrepeat $units $unit_length]
    }
    if {$units < 1} {
        error "a resistance of $resistance ohm is shorter than one unit strip"
    }
    set last [eldref::tables::strip_length $tables $kind [expr {$rest + $unit_ohm}] 27]
    return [concat [lrepeat [expr {$units - 1}] $unit_length] $last]
}

# VREF at tt over the window's temperatures, each point from a power-up transient
proc eldref::null::sweep_deck {netlist vdd first last step} {
    set lines [list "* eldref null sweep" ".lib [eldref::ngspice::library] tt" $netlist \
        "vdd vdd 0 $vdd" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control "set wr_singlescale" "set wr_vecnames" "optran 0 0 0 0.5u 100u 10u" \
        "dc temp $first $last $step" "let vref = v(vref)" "wrdata sweep.txt vref" .endc .end]
    return [join $lines \n]\n
}

proc eldref::null::simulate {context name resistances} {
    set netlist [with_resistors [dict get $context netlist] [dict get $context device] \
        [dict get $context unit_length] [dict get $context unit_ohm] [dict get $context tables] \
        [dict get $context kind] $resistances]
    lassign [dict get $context temperatures] first last step
    set folder [dict get $context folder]
    eldref::ngspice::run_all $folder [dict create $name \
        [sweep_deck $netlist [dict get $context vdd] $first $last $step]] 1
    set data [eldref::ngspice::columns [file join $folder $name sweep.txt] {temp-sweep vref}]
    set temperatures [dict get $data temp-sweep]
    set values [dict get $data vref]
    set result [measure $temperatures $values]
    dict set result vref [interpolate $temperatures $values 27]
    return $result
}

proc eldref::null::interpolate {xs ys x} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        if {$x >= $a && $x <= $b} {
            set fa [lindex $ys $i]
            set fb [lindex $ys [expr {$i + 1}]]
            return [expr {$fa + ($fb - $fa) * ($x - $a) / ($b - $a)}]
        }
    }
    error "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
}

# the null of a first sizing, on the window's own core netlist
proc eldref::null::run {spec tables result root folder {report puts}} {
    variable counter
    set counter 0
    file mkdir $folder
    set first [file join $folder first.sizing.yaml]
    eldref::sizing::write $result $first "bin/eldref size (first pass)"
    set netlist [core_netlist $root $first [file join $folder xschem]]

    set state [dict get $result state]
    set unit [dict get $state unit]
    set r3 [dict get $result exact r3]
    set r4 [dict get $result exact r4]
    set vdd [expr {min([dict get $spec vdd_max], max([dict get $spec vdd_min], 1.8))}]
    set context [dict create netlist $netlist device [dict get $spec device] \
        unit_length [dict get $state length] unit_ohm $unit tables $tables kind [dict get $state kind] \
        temperatures [list [dict get $spec temp_min] [dict get $spec temp_max] 5] vdd $vdd \
        folder [file join $folder runs]]

    # Newton steps on exact resistances, the first with the equations' derivative
    set ratio [dict get $result exact ratio]
    set derivative [expr {-$r4 * [dict get $result slope] / ($ratio * $ratio * $r3)}]
    set solved [solve [list eldref::null::at_ratio $context $r3 $r4] $ratio $derivative $report]

    # round R2 both ways and keep the smaller box value
    set low [expr {int(floor([dict get $solved ratio] * $r3 / $unit))}]
    lassign [pick [list eldref::null::at_units $context $unit $r3 $r4] $low [expr {$low + 1}]] units chosen
    {*}$report [format "null: R2a = R2b = %d units, box %.2f ppm/C at tt, VREF %.4f V with R4 of %.0f ohm" \
        $units [dict get $chosen box] [dict get $chosen vref] $r4]

    # R4 scales VREF alone, so its count comes from the simulated VREF
    set r4_units [expr {round($r4 * [dict get $spec vref] / [dict get $chosen vref] / $unit)}]
    set scale [expr {$r4_units * $unit / $r4}]
    set result [eldref::sizing::with_counts $spec $tables $result $units $r4_units]
    dict set result null [dict create passes [dict get $solved passes] ratio [dict get $solved ratio] \
        slope [dict get $solved slope] residual [expr {[dict get $chosen slope] * $scale}] \
        box [dict get $chosen box] vref [expr {[dict get $chosen vref] * $scale}] vdd $vdd \
        history [dict get $solved history]]
    {*}$report [format "null: R4 = %d units, VREF %.4f V, residual slope %+.2f uV/C" $r4_units \
        [dict get $result null vref] [expr {[dict get $result null residual] * 1e6}]]
    dict set result netlist $netlist
    return $result
}

# The null, then the supply rejection at the top supply. A cascode length whose rejection
# falls short is replaced by the next of the list, and the window is sized again.
proc eldref::null::cascodes {spec tables result root folder {report puts}} {
    set lengths $eldref::sizing::cascode_lengths
    set need $eldref::sizing::rejection_db
    set tried {}
    foreach length $lengths {
        if {[llength $tried] > 0} {
            set result [eldref::sizing::size $spec $tables $length]
        }
        lappend tried $length
        set result [run $spec $tables $result $root $folder $report]
        set rejection [rejection $spec $tables $result [file join $folder rejection]]
        dict set rejection need $need
        dict set rejection tried $tried
        {*}$report [format "rejection: cascodes of L = %s um, %.1f dB at worst at %s, %s C and %s V (needs %s dB)" \
            [eldref::sizing::number $length] [dict get $rejection lowest] [dict get $rejection process] \
            [eldref::sizing::number [dict get $rejection temperature]] [eldref::sizing::number [dict get $rejection vdd]] \
            [eldref::sizing::number $need]]
        if {[dict get $rejection lowest] >= $need} {
            dict set result rejection $rejection
            return $result
        }
    }
    error "[dict get $spec file]: no cascode length of [join $lengths {, }] um gives $need dB of supply rejection\
        at [eldref::sizing::number [dict get $spec vdd_max]] V: the longest gives\
        [format %.1f [dict get $rejection lowest]] dB at [dict get $rejection process],\
        [eldref::sizing::number [dict get $rejection temperature]] C"
}

# supply rejection at 1 kHz

# The psrr bench's deck at the window's top supply, on the nulled core with its rounded
# resistors, for each process section of the kit at both temperature ends and 27 C.
proc eldref::null::rejection_deck {netlist process temperature vdd} {
    set lines [list "* eldref rejection at $process, $temperature C and $vdd V" \
        ".lib [eldref::ngspice::library] $process" ".temp $temperature" $netlist \
        "vdd vdd 0 $vdd" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control "option method=gear" "optran 0 0 0 0.5u 100u 10u" "option keepopinfo" \
        {alter @vdd[acmag] = 1} "ac lin 1 1k 1k" \
        {let vref_op = op1.v(vref)} {echo "vref_op = $&vref_op"} \
        {let psrr_1k_db = -db(v(vref))} {echo "psrr_1k_db = $&psrr_1k_db"} .endc .end]
    return [join $lines \n]\n
}

proc eldref::null::rejection {spec tables result folder} {
    set state [dict get $result state]
    set unit [dict get $state unit]
    set counts [dict get $result counts]
    set resistances {}
    foreach name {r2a r2b r3 r4} {
        dict set resistances $name [expr {[dict get $counts $name] * $unit}]
    }
    set netlist [with_resistors [dict get $result netlist] [dict get $spec device] \
        [dict get $state length] $unit $tables [dict get $state kind] $resistances]
    set vdd [dict get $spec vdd_max]
    set temperatures [lsort -unique -real [list [dict get $spec temp_min] \
        [expr {min([dict get $spec temp_max], max([dict get $spec temp_min], 27))}] [dict get $spec temp_max]]]
    set runs {}
    foreach process {tt ss ff sf fs} {
        foreach temperature $temperatures {
            dict set runs ${process}_$temperature [rejection_deck $netlist $process $temperature $vdd]
        }
    }
    set logs [eldref::ngspice::run_all $folder $runs]
    set lowest ""
    dict for {name log} $logs {
        lassign [split $name _] process temperature
        set figures [eldref::ngspice::figures $log {vref_op psrr_1k_db}]
        set vref [dict get $figures vref_op]
        if {$vref < 0.5 || $vref > 0.7} {
            error "rejection run $name ended with VREF at $vref V, not the running state"
        }
        set value [dict get $figures psrr_1k_db]
        if {$lowest eq "" || $value < [lindex $lowest 0]} {
            set lowest [list $value $process $temperature]
        }
    }
    lassign $lowest value process temperature
    return [dict create lowest $value process $process temperature $temperature vdd $vdd]
}

proc eldref::null::at_ratio {context r3 r4 ratio} {
    variable counter
    set r2 [expr {$ratio * $r3}]
    simulate $context pass[incr counter] [dict create r2a $r2 r2b $r2 r3 $r3 r4 $r4]
}

proc eldref::null::at_units {context unit r3 r4 units} {
    set r2 [expr {$units * $unit}]
    simulate $context units$units [dict create r2a $r2 r2b $r2 r3 $r3 r4 $r4]
}
