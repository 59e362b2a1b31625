namespace eval eldref::mismatch {
    variable limit 0.025
    variable window {0.55 0.65}
}

# three sample standard deviations about the mean
proc eldref::mismatch::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two samples or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "sample '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {3.0 * sqrt($squares / ([llength $values] - 1))}
}

# one deck a sample: the kit's mismatch models at tt, a fixed seed, VREF after a supply ramp
proc eldref::mismatch::deck {netlist seed vdd temperature} {
    set lines [list "* eldref_bgr mismatch sample $seed" \
        ".lib [eldref::ngspice::library] tt_mm" ".options seed=$seed" ".temp $temperature" \
        ".include $netlist" \
        "vdd vdd 0 pwl(0 0 10u $vdd)" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" \
        .control "tran 0.1u 150u uic" \
        {let vref_v = v(vref)[length(v(vref)) - 1]} {echo "vref_v = $&vref_v"} \
        .endc .end]
    return [join $lines \n]\n
}

# VREF of each seed in order; a sample outside the window is kept and reported, never dropped
proc eldref::mismatch::samples {folder netlist seeds vdd temperature} {
    set runs {}
    foreach seed $seeds {
        dict set runs seed$seed [deck [file normalize $netlist] $seed $vdd $temperature]
    }
    set logs [eldref::ngspice::run_all $folder $runs]
    set values {}
    foreach seed $seeds {
        lappend values [dict get [eldref::ngspice::figures [dict get $logs seed$seed] vref_v] vref_v]
    }
    return $values
}

# the judgement, as lines to print and a pass flag
proc eldref::mismatch::judge {seeds values} {
    variable limit
    variable window
    lassign $window low high
    set lines {}
    set outside 0
    foreach seed $seeds value $values {
        if {$value < $low || $value > $high} {
            lappend lines [format "sample %d: VREF %.5f V lies outside %.2f V to %.2f V" $seed $value $low $high]
            incr outside
        }
    }
    set three [spread $values]
    set sorted [lsort -real $values]
    lappend lines [format "mismatch: %d samples, VREF %.5f V to %.5f V, 3 sigma %.2f mV against %.0f mV" \
        [llength $values] [lindex $sorted 0] [lindex $sorted end] [expr {$three * 1e3}] [expr {$limit * 1e3}]]
    list [expr {$three <= $limit && $outside == 0}] $lines
}
