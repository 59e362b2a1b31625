package require md5

namespace eval eldref::tables {
    variable corners {tt ss ff sf fs}
    variable temperature_first -40
    variable temperature_last 125
    variable temperature_step 5
    variable anchor 27
    variable lengths {0.5 1 2 4 6 8 10 12}
    variable body_voltages {0 0.2 0.4}
    variable resistor_lengths {5 10 20 60}
    variable widths {10 100}

    # the sweep variable x gives 1e-10 * 10^x A for each um of MOS width and 1e-9 * 10^x A in the PNP
    variable sweep_first 0
    variable sweep_last 4
    variable sweep_step 0.125
    variable density_base 1e-10
    variable pnp_base 1e-9

    variable pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable pfet sky130_fd_pr__pfet_01v8
    variable nfet sky130_fd_pr__nfet_01v8
    variable resistors {
        high sky130_fd_pr__res_high_po_0p69
        xhigh sky130_fd_pr__res_xhigh_po_0p69
    }
}

# grids

# The 5 C grid misses 27 C, where the fit is anchored, so 27 C is simulated apart and
# merged in.
proc eldref::tables::temperatures {} {
    variable temperature_first
    variable temperature_last
    variable temperature_step
    variable anchor
    set list {}
    for {set t $temperature_first} {$t <= $temperature_last} {incr t $temperature_step} {
        lappend list $t
    }
    lsort -real -unique [concat $list $anchor]
}

proc eldref::tables::grid_temperatures {} {
    variable anchor
    set list [temperatures]
    set at [lsearch -exact -real $list $anchor]
    lreplace $list $at $at
}

proc eldref::tables::sweep {} {
    variable sweep_first
    variable sweep_last
    variable sweep_step
    set count [expr {round(($sweep_last - $sweep_first) / $sweep_step)}]
    set list {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend list [expr {$sweep_first + $i * $sweep_step}]
    }
    return $list
}

proc eldref::tables::column_names {} {
    variable lengths
    variable body_voltages
    variable resistors
    variable resistor_lengths
    variable widths
    set names {veb}
    foreach type {p n} {
        for {set i 0} {$i < [llength $lengths]} {incr i} {
            for {set j 0} {$j < [llength $body_voltages]} {incr j} {
                for {set k 0} {$k < [llength $widths]} {incr k} {
                    lappend names ${type}_${i}_${j}_$k
                }
            }
        }
    }
    foreach {kind device} $resistors {
        for {set k 0} {$k < [llength $resistor_lengths]} {incr k} {
            lappend names r${kind}_$k
        }
    }
    return $names
}

# decks

proc eldref::tables::deck {corner} {
    variable lengths
    variable body_voltages
    variable resistor_lengths
    variable resistors
    variable widths
    variable pnp
    variable pfet
    variable nfet
    variable density_base
    variable pnp_base
    variable sweep_first
    variable sweep_last
    variable sweep_step
    variable temperature_first
    variable temperature_last
    variable temperature_step

    set supply 1.8
    set lines [list "* eldref device tables, $corner corner" \
        ".lib [eldref::ngspice::library] $corner" \
        "vc ctrl 0 0" "vdd vdd 0 $supply"]

    # pnp, diode connected
    lappend lines "xq 0 0 e $pnp" "bq 0 e i = $pnp_base * pwr(10, v(ctrl))"

    # body voltages, source to bulk
    for {set j 0} {$j < [llength $body_voltages]} {incr j} {
        set body [lindex $body_voltages $j]
        lappend lines "vpb$j pb$j 0 [expr {$supply + $body}]" "vnb$j nb$j 0 [expr {-$body}]"
    }

    # diode-connected mos
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        set length [lindex $lengths $i]
        for {set j 0} {$j < [llength $body_voltages]} {incr j} {
            for {set k 0} {$k < [llength $widths]} {incr k} {
                set width [lindex $widths $k]
                set current [expr {$width * $density_base}]
                set tag ${i}_${j}_$k
                lappend lines \
                    "xp_$tag dp_$tag dp_$tag vdd pb$j $pfet w=$width l=$length" \
                    "bp_$tag dp_$tag 0 i = $current * pwr(10, v(ctrl))" \
                    "xn_$tag dn_$tag dn_$tag 0 nb$j $nfet w=$width l=$length" \
                    "bn_$tag vdd dn_$tag i = $current * pwr(10, v(ctrl))"
            }
        }
    }

    # resistor strips at 1 V
    foreach {kind device} $resistors {
        for {set k 0} {$k < [llength $resistor_lengths]} {incr k} {
            lappend lines "xr${kind}_$k t${kind}_$k 0 0 $device l=[lindex $resistor_lengths $k]" \
                "vr${kind}_$k t${kind}_$k 0 1"
        }
    }

    set vectors [list "let veb = v(e)"]
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $body_voltages]} {incr j} {
            for {set k 0} {$k < [llength $widths]} {incr k} {
                set tag ${i}_${j}_$k
                lappend vectors "let p_$tag = v(vdd) - v(dp_$tag)" "let n_$tag = v(dn_$tag)"
            }
        }
    }
    foreach {kind device} $resistors {
        for {set k 0} {$k < [llength $resistor_lengths]} {incr k} {
            lappend vectors "let r${kind}_$k = -1 / i(vr${kind}_$k)"
        }
    }
    variable anchor
    set sweep "dc vc $sweep_first $sweep_last $sweep_step temp"
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "$sweep $temperature_first $temperature_last $temperature_step" {*}$vectors \
        "wrdata grid.txt [column_names]" \
        "$sweep $anchor $anchor 1" {*}$vectors \
        "wrdata anchor.txt [column_names]" .endc .end
    return [join $lines \n]\n
}

# building and cache

# Builds the tables of every corner, or reads them from the cache in folder when the
# decks and the kit are the same as when it was written.
proc eldref::tables::load {folder} {
    variable corners
    set runs {}
    foreach corner $corners {
        dict set runs $corner [deck $corner]
    }
    set signature [md5::md5 -hex [list $runs [eldref::ngspice::library]]]
    set cache [file join $folder tables.cache]
    if {[file readable $cache]} {
        set channel [open $cache r]
        set stored [read $channel]
        close $channel
        if {[catch {dict get $stored signature} old] == 0 && $old eq $signature &&
                [catch {check [dict get $stored data]}] == 0} {
            puts "tables: read $cache"
            return [dict get $stored data]
        }
    }

    puts "tables: simulating [llength $corners] corners in [file join $folder runs]"
    eldref::ngspice::run_all [file join $folder runs] $runs
    set data {}
    foreach corner $corners {
        dict set data $corner [merge [file join $folder runs $corner]]
    }
    check $data
    file mkdir $folder
    set channel [open $cache w]
    puts $channel [list signature $signature data $data]
    close $channel
    puts "tables: wrote $cache"
    return $data
}

proc eldref::tables::merge {directory} {
    variable anchor
    set names [concat v-sweep [column_names]]
    set grid [eldref::ngspice::columns [file join $directory grid.txt] $names]
    set single [eldref::ngspice::columns [file join $directory anchor.txt] $names]
    check_sweep [file join $directory grid.txt] [dict get $grid v-sweep] [llength [grid_temperatures]]
    check_sweep [file join $directory anchor.txt] [dict get $single v-sweep] 1
    set columns [llength [sweep]]
    set before [expr {[lsearch -exact -real [temperatures] $anchor] * $columns}]
    set merged {}
    foreach name [column_names] {
        dict set merged $name [linsert [dict get $grid $name] $before {*}[dict get $single $name]]
    }
    return $merged
}

proc eldref::tables::check_sweep {path values temperature_count} {
    set sweep [sweep]
    set expected [expr {[llength $sweep] * $temperature_count}]
    if {[llength $values] != $expected} {
        error "$path holds [llength $values] rows, the sweep has $expected"
    }
    for {set row 0} {$row < $expected} {incr row} {
        set want [lindex $sweep [expr {$row % [llength $sweep]}]]
        if {abs([lindex $values $row] - $want) > 1e-6} {
            error "$path: row [expr {$row + 1}] is at x = [lindex $values $row], the sweep puts it at $want"
        }
    }
}

proc eldref::tables::check {data} {
    variable corners
    set rows [expr {[llength [sweep]] * [llength [temperatures]]}]
    foreach corner $corners {
        if {![dict exists $data $corner]} {
            error "the tables have no $corner corner"
        }
        foreach name [column_names] {
            if {![dict exists $data $corner $name] || [llength [dict get $data $corner $name]] != $rows} {
                error "the tables' column $name at $corner is missing or short"
            }
        }
    }
}

# interpolation

proc eldref::tables::bracket {grid value what} {
    set last [expr {[llength $grid] - 1}]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$what $value is outside the tables' range $low to $high"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$value <= [lindex $grid [expr {$i + 1}]] + 1e-12} {
            break
        }
    }
    if {$i == $last} {
        incr i -1
    }
    set a [lindex $grid $i]
    set b [lindex $grid [expr {$i + 1}]]
    set fraction [expr {($value - $a) / double($b - $a)}]
    return [list $i [expr {min(1.0, max(0.0, $fraction))}]]
}

# bilinear over temperature and sweep in one column
proc eldref::tables::column_value {data corner name temperature x} {
    set columns [llength [sweep]]
    lassign [bracket [temperatures] $temperature temperature] ti tf
    lassign [bracket [sweep] $x "current exponent"] xi xf
    set values [dict get $data $corner $name]
    set result 0.0
    foreach {dt wt} [list 0 [expr {1 - $tf}] 1 $tf] {
        foreach {dx wx} [list 0 [expr {1 - $xf}] 1 $xf] {
            set weight [expr {$wt * $wx}]
            if {$weight == 0} {
                continue
            }
            set row [expr {($ti + $dt) * $columns + $xi + $dx}]
            set result [expr {$result + $weight * [lindex $values $row]}]
        }
    }
    return $result
}

# VEB of one PNP unit at a current in A
proc eldref::tables::veb {data corner current temperature} {
    variable pnp_base
    if {$current <= 0} {
        error "PNP current $current A is not positive"
    }
    set x [expr {log10($current / $pnp_base)}]
    column_value $data $corner veb $temperature $x
}

# VSG of a pfet_01v8 (type p) or VGS of an nfet_01v8 (type n) at a current in A, width and
# length in um and source-to-bulk reverse bias in V. The narrow-width effect still moves
# VSG by about 5 mV between 10 um and 200 um at the same current density, so the two
# table widths are interpolated in 1/W, which tends to a constant for wide devices.
proc eldref::tables::vgs {data corner type current width length body temperature} {
    variable lengths
    variable body_voltages
    variable widths
    variable density_base
    if {$type ni {p n}} {
        error "device type '$type' is neither p nor n"
    }
    if {$current <= 0 || $width <= 0} {
        error "current $current A and width $width um must be positive"
    }
    if {$width < [lindex $widths 0]} {
        error "width $width um is below the tables' narrowest device of [lindex $widths 0] um"
    }
    set x [expr {log10($current / $width / $density_base)}]
    lassign [bracket $lengths $length length] li lf
    lassign [bracket $body_voltages $body "body voltage"] bi bf
    lassign $widths narrow wide
    set wf [expr {(1.0 / $width - 1.0 / $narrow) / (1.0 / $wide - 1.0 / $narrow)}]
    set result 0.0
    foreach {dl wl} [list 0 [expr {1 - $lf}] 1 $lf] {
        foreach {db wb} [list 0 [expr {1 - $bf}] 1 $bf] {
            foreach {k ww} [list 0 [expr {1 - $wf}] 1 $wf] {
                set weight [expr {$wl * $wb * $ww}]
                if {$weight == 0} {
                    continue
                }
                set name ${type}_[expr {$li + $dl}]_[expr {$bi + $db}]_$k
                set result [expr {$result + $weight * [column_value $data $corner $name $temperature $x]}]
            }
        }
    }
    return $result
}

# the corner where a quantity is greatest or least, as a list of corner and value
proc eldref::tables::worst {data sense command} {
    variable corners
    set best ""
    foreach corner $corners {
        set value [{*}$command $data $corner]
        if {$best eq "" || ($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set best $value
            set where $corner
        }
    }
    if {$sense ni {max min}} {
        error "sense '$sense' is neither max nor min"
    }
    return [list $where $best]
}

# Resistance of one strip in ohm. The strip's resistance is a straight line in its length
# at each temperature, with the ends as its intercept, so the tables' lengths are fitted.
proc eldref::tables::strip {data kind length temperature} {
    variable resistor_lengths
    variable resistors
    if {![dict exists $resistors $kind]} {
        error "resistor kind '$kind' is neither high nor xhigh"
    }
    lassign [strip_line $data $kind $temperature] intercept slope
    if {$length <= 0} {
        error "strip length $length um is not positive"
    }
    expr {$intercept + $slope * $length}
}

proc eldref::tables::strip_line {data kind temperature} {
    variable resistor_lengths
    set count [llength $resistor_lengths]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $resistor_lengths $k]
        set y [column_value $data tt r${kind}_$k $temperature 0]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    list $intercept $slope
}

# strip length in um for a resistance in ohm at a temperature
proc eldref::tables::strip_length {data kind resistance temperature} {
    lassign [strip_line $data $kind $temperature] intercept slope
    if {$resistance <= $intercept} {
        error "a strip of $resistance ohm is shorter than its own contacts ($intercept ohm)"
    }
    expr {($resistance - $intercept) / $slope}
}
