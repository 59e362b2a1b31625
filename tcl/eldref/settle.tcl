namespace eval eldref::settle {
    variable band 0.01
    variable unsettled_us 1000
}

# A waveform is settled from the last time it enters the band around its final value.
# Where the final value lies outside the window, the figure is unsettled_us, which no
# row accepts, because a false state can settle fast at a wrong level.
proc eldref::settle::measure {times values low high} {
    variable band
    variable unsettled_us
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "a waveform of [llength $times] points has no settling time"
    }
    foreach edge [list $low $high] {
        if {![string is double -strict $edge] || [string match -nocase *nan* $edge]} {
            error "window edge '$edge' is not a number"
        }
    }
    if {!($low < $high)} {
        error "window $low to $high is empty"
    }
    set previous -inf
    foreach time $times value $values {
        foreach number [list $time $value] {
            if {![string is double -strict $number] || [string match -nocase *nan* $number]
                    || [string match -nocase *inf* $number]} {
                error "'$number' is not a number"
            }
        }
        if {$time < $previous} {
            error "time goes back from $previous to $time"
        }
        set previous $time
    }

    set final [lindex $values end]
    set peak [tcl::mathfunc::max {*}$values]
    set width [expr {$band * abs($final)}]
    set result [dict create final_v $final peak_v $peak inside [expr {$final >= $low && $final <= $high}]]

    # last sample outside the band, then the crossing into it
    set last -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $width} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        set entry [lindex $times 0]
    } else {
        set t0 [lindex $times $last]
        set t1 [lindex $times [expr {$last + 1}]]
        set v0 [lindex $values $last]
        set v1 [lindex $values [expr {$last + 1}]]
        set edge [expr {$v0 > $final ? $final + $width : $final - $width}]
        set entry [expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
    }
    dict set result entry_us [expr {($entry - [lindex $times 0]) * 1e6}]
    if {[dict get $result inside]} {
        dict set result settle_us [dict get $result entry_us]
    } else {
        dict set result settle_us $unsettled_us
    }
    return $result
}
