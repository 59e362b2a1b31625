namespace eval eldref::sizing {
    # PNP array, 5 x 5 at the kit's step
    variable pnp_device sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable pnp_pitch 6.44
    variable array_units 25

    # resistor array
    variable strip_width 0.69
    variable length_grid 0.01
    variable shortest_strip 1.0
    variable r3_units 8
    variable rows 3
    variable dummies_per_row 2

    # anchor of the fit and of the resistor values, and the span of a slope at the centre
    variable anchor 27.0
    variable slope_step 5.0

    # mirror legs: matched area of each leg (mismatch budget), lengths tried, width grid
    variable mirror_area 1440.0
    variable mirror_lengths {10 9.5 9 8.5 8 7.5 7 6.5 6 5.5 5 4.5 4 3.5 3 2.5 2}
    variable width_grid 0.5

    # Cascodes keep one W/L and take the shortest length of the list whose supply rejection
    # reaches rejection_db at the window's top supply. At 0.5 um the kit gives the R4 leg's
    # cascode an impact-ionisation current into VREF that held the rejection near 53 dB.
    variable cascode_aspect 160.0
    variable cascode_lengths {1 2 4}
    variable rejection_db 60.0
    variable vds_mirror 0.15
    variable vds_cascode 0.15

    # The opamp output must reach the mirror gate. Its floor is the folded cascode's
    # lowest output, and the supply margin keeps 40 dB of PSRR 50 mV below the window.
    variable opamp_floor 0.16
    variable supply_margin 0.05

    # currents outside the three matched legs, from the plan's operating point
    variable opamp_current 3e-6
    variable bias_current 1.5e-6
    variable bias_leg_current 1e-6
    variable legs 3

    # the plan's starting sizes, W and L in um, where no rule of the engine sets them yet
    variable fixed_devices {
        MNB {20 4} MNCG {20 4} MPCG {10 10}
        CC {38 38} CO {49 49}
        MPDI {0.42 1} MNDI {0.42 0.5} MPDM {0.42 2} MPDC {0.42 2} MNDN {0.42 1} MNDV {0.42 2}
    }
    variable start_up {
        MRA {0.42 20} MTA {0.42 5} MSP {0.42 20}
        MTB {1 4} MST {1 4} MS1 {4 1} MS2 {4 1}
        MV1P {0.42 1} MV1N {0.42 1} MN1P {0.42 1} MN2P {0.42 1} MN1N {0.42 1} MN2N {0.42 1}
        MKM {0.42 2} MKC {0.42 2} MSPD {0.42 1}
    }
    # opamp input pair: length and least area from the mismatch budget, widths tried
    variable pair_length 2.8
    variable pair_area 157.0
    variable pair_widths {56 64 72 80 96 112 128 160}
    variable tail_current 1e-6
    variable opamp_fold_current 1e-6
    variable opamp_cascode_current 0.5e-6
    variable fold_area 768.0

    # always-on branches are stacks of long PMOS in series, so that each carries tens of nanoamps
    variable stacks {MRA 16 MTA 4 MSP 8}
    variable opamp_devices {
        MIN1 {56 2.8} MIN2 {56 2.8} MT {20 4}
        MF1 {96 8} MF2 {96 8} MFC1 {40 2} MFC2 {40 2}
        MNC1 {80 4} MNC2 {80 4} MNM1 {80 12} MNM2 {80 12}
        MNPC {10 4} MPPC {10 12} MPNC {48 8} MNNC {10 12}
        MKO {0.42 1}
    }

    # The cascode bias sink is an NMOS in weak inversion and needs four thermal
    # voltages across it to stay saturated.
    variable sink_thermal_voltages 4
}

# formatting

proc eldref::sizing::number {value {digits 4}} {
    set text [format %.${digits}g $value]
    if {[string first e $text] < 0 && [string first . $text] < 0} {
        return $text
    }
    return [string trimright [string trimright $text 0] .]
}

proc eldref::sizing::fixed {value places} {
    set text [format %.${places}f $value]
    if {$text eq "-[format %.${places}f 0]"} {
        set text [format %.${places}f 0]
    }
    return $text
}

proc eldref::sizing::ceiling {value grid} {
    expr {ceil($value / $grid - 1e-9) * $grid}
}

# temperatures of the window on the tables' grid

proc eldref::sizing::window_temperatures {spec} {
    set low [dict get $spec temp_min]
    set high [dict get $spec temp_max]
    set grid [eldref::tables::temperatures]
    if {$low < [lindex $grid 0] || $high > [lindex $grid end]} {
        error "[dict get $spec file]: temperature range $low to $high C lies outside the\
            device tables' [lindex $grid 0] to [lindex $grid end] C"
    }
    set list {}
    foreach t [lsort -unique -real [concat $grid $low $high]] {
        if {$t >= $low && $t <= $high} {
            lappend list $t
        }
    }
    return $list
}

# the sizing

proc eldref::sizing::size {spec tables {cascode_length ""}} {
    variable anchor
    variable r3_units
    variable strip_width
    variable length_grid
    variable shortest_strip
    set file [dict get $spec file]
    set n [dict get $spec n]
    set kind [dict get {res_high_po high res_xhigh_po xhigh} [dict get $spec resistor]]
    set temperatures [window_temperatures $spec]
    if {$anchor < [lindex $temperatures 0] || $anchor > [lindex $temperatures end]} {
        error "$file: the temperature range must hold $anchor C, where the sizing is anchored"
    }
    set kelvin [expr {$anchor + 273.15}]
    set thermal [eldref::equations::thermal_voltage $kelvin]
    set log_n [expr {log($n)}]
    set result [dict create spec $spec]

    # resistor temperature behaviour
    set cold [eldref::tables::strip $tables $kind 60 [lindex $temperatures 0]]
    set warm [eldref::tables::strip $tables $kind 60 $anchor]
    set hot [eldref::tables::strip $tables $kind 60 [lindex $temperatures end]]
    dict set result strip_60 [list $cold $warm $hot]
    if {abs($hot / $warm - 1) < 1e-3} {
        dict set result flat_resistor 1
    } else {
        dict set result flat_resistor 0
    }

    # R3 and the unit strip, from the PTAT voltage of the pair as simulated
    set pnp_current [dict get $spec pnp_current]
    set dvf_anchor [delta_vf $tables $n $pnp_current $anchor]
    set r3 [expr {$dvf_anchor / $pnp_current}]
    set unit_target [expr {$r3 / $r3_units}]
    set length [expr {round([eldref::tables::strip_length $tables $kind $unit_target $anchor] \
        / $length_grid) * $length_grid}]
    if {$length < $shortest_strip} {
        error "$file: the unit strip of [number $unit_target] ohm in [dict get $spec resistor]\
            would be [fixed $length 2] um long, below $shortest_strip um"
    }
    set unit [eldref::tables::strip $tables $kind $length $anchor]
    set unit_ohm [expr {round($unit)}]
    dict set result unit [dict create length $length ohm $unit_ohm]

    # PTAT current and VF over the window, with R3 of whole units
    set veb {}
    set dvf {}
    set ptat {}
    foreach t $temperatures {
        lassign [ptat_point $tables $kind $length $n $t] current delta
        lappend ptat $current
        lappend dvf $delta
        lappend veb [eldref::tables::veb $tables tt $current $t]
    }
    set fit [eldref::equations::vbe_fit $temperatures $veb $anchor]
    set centre [expr {([lindex $temperatures 0] + [lindex $temperatures end]) / 2.0}]
    set slope [eldref::equations::vbe_slope $fit $centre]
    set vf [dict get $fit veb0]
    dict set result fit $fit
    dict set result centre $centre
    dict set result slope $slope
    dict set result vf_curve [list $temperatures $veb]
    dict set result dvf_curve [list $temperatures $dvf]

    # the PTAT voltage's own slope at the centre, over one step of the tables
    variable slope_step
    set below [lindex [ptat_point $tables $kind $length $n [expr {$centre - $slope_step / 2.0}]] 1]
    set above [lindex [ptat_point $tables $kind $length $n [expr {$centre + $slope_step / 2.0}]] 1]
    set dvf_slope [expr {($above - $below) / $slope_step}]
    dict set result dvf [dict create anchor $dvf_anchor slope $dvf_slope \
        ideal [expr {$thermal * $log_n}]]

    # first sizing on exact resistances
    set r3_exact [expr {$r3_units * $unit}]
    set ratio [expr {-$slope / $dvf_slope}]
    set r2 [expr {$ratio * $r3_exact}]
    set vref [dict get $spec vref]
    set r4 [expr {$vref / ($vf / $r2 + $dvf_anchor / $r3_exact)}]
    dict set result exact [dict create r2 $r2 r3 $r3_exact r4 $r4 ratio $ratio]

    dict set result state [dict create kind $kind length $length unit $unit ptat $ptat veb $veb \
        temperatures $temperatures pnp_current $pnp_current kelvin $kelvin]

    # nearest whole units, which the null of the simulated core replaces
    set r2_units [expr {round($r2 / $unit)}]
    set r4_units [expr {round($r4 / $unit)}]

    # the thesis's VEB slope is compared only, its PNP is another process's
    dict set result thesis_slope [expr {([eldref::equations::vbe_value $fit 120] \
        - [eldref::equations::vbe_value $fit -20]) / 140.0}]

    if {$cascode_length eq ""} {
        variable cascode_lengths
        set cascode_length [lindex $cascode_lengths 0]
    }
    dict set result cascode_length $cascode_length
    with_counts $spec $tables $result $r2_units $r4_units
}

# everything that follows from whole counts of R2a, R2b and R4
proc eldref::sizing::with_counts {spec tables result r2_units r4_units} {
    variable r3_units
    set file [dict get $spec file]
    dict with result state {}
    set unit [dict get $result state unit]
    set r3_exact [dict get $result exact r3]
    set r2 [dict get $result exact r2]
    set r4 [dict get $result exact r4]
    set ratio [dict get $result exact ratio]
    set vf [dict get $result fit veb0]
    set slope [dict get $result slope]
    set dvf_anchor [dict get $result dvf anchor]
    set dvf_slope [dict get $result dvf slope]
    if {$r2_units < 2 || $r4_units < 1} {
        error "$file: R2 of [number $r2] ohm and R4 of [number $r4] ohm give no whole units of [number $unit] ohm"
    }
    set r2_round [expr {$r2_units * $unit}]
    set r4_round [expr {$r4_units * $unit}]
    dict set result counts [dict create r2a $r2_units r2b $r2_units r3 $r3_units r4 $r4_units]
    dict set result ratio_error [dict create \
        r2_r3 [expr {($r2_round / $r3_exact) / $ratio - 1}] \
        r4_r3 [expr {($r4_round / $r3_exact) / ($r4 / $r3_exact) - 1}]]
    set vref_round [expr {$r4_round * ($vf / $r2_round + $dvf_anchor / $r3_exact)}]
    set residual [expr {$r4_round * ($slope / $r2_round + $dvf_slope / $r3_exact)}]
    dict set result rounded [dict create vref $vref_round residual $residual]

    # offset gain from the branch nodes' resistances
    set impedances [eldref::equations::branch_impedances $r2_round $r3_exact $pnp_current $kelvin]
    dict set result impedances $impedances
    dict set result offset_gain [eldref::equations::offset_gain $r4_round \
        [dict get $impedances za] [dict get $impedances zb]]

    # branch current over the window
    set branch {}
    foreach t $temperatures v $veb current $ptat {
        set r_t [expr {[eldref::tables::strip $tables $kind $length $t] / $unit}]
        lappend branch [expr {$current + $v / ($r2_round * $r_t)}]
    }
    dict set result branch [list $temperatures $branch]
    dict set result branch_anchor [expr {$pnp_current + $vf / $r2_round}]

    # supply current against the budget
    variable legs
    variable opamp_current
    variable bias_current
    set supply [expr {$legs * [lindex [lsort -real $branch] end] + $opamp_current + $bias_current}]
    set budget [dict get $spec budget_current]
    if {$supply > $budget} {
        error "$file: three legs of [number [expr {[lindex [lsort -real $branch] end] * 1e6}]] uA with\
            the opamp and bias draw [number [expr {$supply * 1e6}]] uA, above the budget of\
            [number [expr {$budget * 1e6}]] uA"
    }
    dict set result supply $supply

    dict set result headroom [headroom $spec $tables $temperatures $branch $veb \
        [dict get $result cascode_length]]
    dict set result devices [devices $result]
    return $result
}

# devices of eldref_bgr and eldref_opamp, by instance name

proc eldref::sizing::devices {result} {
    variable width_grid
    variable bias_leg_current
    variable opamp_fold_current
    variable opamp_cascode_current
    variable start_up
    variable opamp_devices
    variable fixed_devices
    set mirror [dict get $result headroom mirror]
    set cascode [dict get $result headroom cascode]
    set ratio [expr {$bias_leg_current / [dict get $result branch_anchor]}]
    set core {}
    foreach name {MA MB M4} {
        dict set core $name [list [dict get $mirror width] [dict get $mirror length]]
    }
    foreach name {MCA MCB MC4} {
        dict set core $name [list [dict get $cascode width] [dict get $cascode length]]
    }

    # the bias leg copies about 1 uA from the mirror, outside the matched group
    dict set core ML [list [ceiling [expr {[dict get $mirror width] * $ratio}] $width_grid] \
        [dict get $mirror length]]
    dict set core MCL [list [ceiling [expr {[dict get $cascode width] * $ratio}] $width_grid] \
        [dict get $cascode length]]
    set core [dict merge $core $fixed_devices $start_up]
    set opamp $opamp_devices

    # The fold sources and the NCB source take their gate from MG, so they keep the
    # mirror legs' W/L in the ratio of their currents, at their own matched area.
    variable fold_area
    set mirror_ratio [expr {[dict get $mirror width] / [dict get $mirror length] / [dict get $result branch_anchor]}]
    foreach {names current area} [list {MF1 MF2} $opamp_fold_current $fold_area MPNC $opamp_cascode_current [expr {$fold_area / 2}]] {
        set aspect [expr {$mirror_ratio * $current}]
        set length [expr {round(sqrt($area / $aspect) / $width_grid) * $width_grid}]
        set width [expr {round($aspect * $length / $width_grid) * $width_grid}]
        foreach name $names {
            dict set opamp $name [list $width $length]
        }
    }
    set tail [dict get $result headroom tail]
    foreach name {MIN1 MIN2} {
        dict set opamp $name [list [dict get $tail width] [dict get $tail length]]
    }
    return [dict create eldref_bgr $core eldref_opamp $opamp]
}

# PTAT voltage of one Q1 against n units at the same total current
proc eldref::sizing::delta_vf {tables n current t} {
    expr {[eldref::tables::veb $tables tt $current $t] - [eldref::tables::veb $tables tt [expr {$current / $n}] $t]}
}

# The PNP current that R3 of whole units sets at a temperature, with the PTAT voltage
# it develops there. The voltage moves a few microvolts with the current, so a few
# passes settle the pair.
proc eldref::sizing::ptat_point {tables kind length n t} {
    variable r3_units
    set r3 [expr {$r3_units * [eldref::tables::strip $tables $kind $length $t]}]
    set current [expr {[eldref::equations::thermal_voltage [expr {$t + 273.15}]] * log($n) / $r3}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set delta [delta_vf $tables $n $current $t]
        set current [expr {$delta / $r3}]
    }
    list $current $delta
}

# headroom

# the lowest of a quantity over corners and temperatures, as value, corner and temperature
proc eldref::sizing::lowest {tables temperatures command} {
    set best ""
    foreach corner $eldref::tables::corners {
        foreach t $temperatures {
            set value [{*}$command $tables $corner $t]
            if {$best eq "" || $value < $best} {
                set best $value
                set where [list $corner $t]
            }
        }
    }
    return [concat $best $where]
}

proc eldref::sizing::mirror_gate {vdd current_of width length tables corner t} {
    set current [dict get $current_of $t]
    expr {$vdd - [eldref::tables::vgs $tables $corner p $current $width $length 0 $t]}
}

proc eldref::sizing::cascode_gate {vdd current_of width length tables corner t} {
    variable vds_mirror
    set current [dict get $current_of $t]
    expr {$vdd - $vds_mirror - [eldref::tables::vgs $tables $corner p $current \
        $width $length $vds_mirror $t]}
}

proc eldref::sizing::headroom {spec tables temperatures branch veb cascode_length} {
    variable mirror_area
    variable mirror_lengths
    variable width_grid
    variable opamp_floor
    variable supply_margin
    variable sink_thermal_voltages
    variable vds_mirror
    variable vds_cascode
    variable cascode_aspect
    set cascode_width [expr {$cascode_aspect * $cascode_length}]
    set file [dict get $spec file]
    set vdd [dict get $spec vdd_min]
    set current_of {}
    foreach t $temperatures i $branch {
        dict set current_of $t $i
    }
    set need [expr {$opamp_floor + $supply_margin}]

    # mirror legs: the longest leg whose gate clears the opamp floor keeps the most
    # output resistance and the best current matching for its area
    set chosen ""
    foreach length $mirror_lengths {
        set width [ceiling [expr {$mirror_area / $length}] $width_grid]
        set low [lowest $tables $temperatures \
            [list eldref::sizing::mirror_gate $vdd $current_of $width $length]]
        lappend tried [list $width $length {*}$low]
        if {[lindex $low 0] >= $need} {
            set chosen [list $width $length {*}$low]
            break
        }
    }
    if {$chosen eq ""} {
        lassign [lindex $tried end] width length gate corner t
        error "$file: supply window [dict get $spec vdd_min] V to [dict get $spec vdd_max] V is too low\
            for the PMOS threshold: at the $corner corner, [number $t] C and [dict get $spec vdd_min] V the mirror\
            gate of [number $width]/[number $length] sits at [fixed $gate 3] V,\
            [expr {round(($need - $gate) * 1000)}] mV short of the [fixed $need 3] V it needs, the\
            opamp's lowest output plus [expr {round($supply_margin * 1000)}] mV of supply margin"
    }
    lassign $chosen width length gate corner t
    set result [dict create mirror [dict create width $width length $length gate $gate \
        corner $corner temperature $t need $need]]

    # cascode gate against the bias sink
    lassign [lowest $tables $temperatures [list eldref::sizing::cascode_gate $vdd $current_of $cascode_width $cascode_length]] \
        gate corner t
    set sink [expr {$sink_thermal_voltages * [eldref::equations::thermal_voltage [expr {$t + 273.15}]]}]
    if {$gate < $sink} {
        error "$file: supply window [dict get $spec vdd_min] V to [dict get $spec vdd_max] V is too low\
            for the PMOS threshold: at the $corner corner, [number $t] C and [dict get $spec vdd_min] V the cascode\
            gate of [number $cascode_width]/[number $cascode_length] sits at [fixed $gate 3] V,\
            [expr {round(($sink - $gate) * 1000)}] mV short of the [fixed $sink 3] V that its bias sink needs"
    }
    dict set result cascode [dict create width $cascode_width length $cascode_length gate $gate \
        corner $corner temperature $t need $sink]

    # branch node below the two drains
    set room [expr {$vdd - $vds_mirror - $vds_cascode}]
    set highest [lindex [lsort -real $veb] end]
    set t [lindex $temperatures [lsearch -exact -real $veb $highest]]
    if {$highest > $room} {
        error "$file: supply window [dict get $spec vdd_min] V to [dict get $spec vdd_max] V is too low:\
            at [number $t] C the branch node sits at [fixed $highest 3] V,\
            [expr {round(($highest - $room) * 1000)}] mV above the [fixed $room 3] V left under the mirror\
            and cascode drains"
    }
    dict set result branch_node [dict create voltage $highest temperature $t room $room]

    # opamp tail: the narrowest input pair that leaves the tail sink saturated at the
    # highest temperature, where VF is lowest
    variable pair_length
    variable pair_widths
    variable pair_area
    variable tail_current
    set t [lindex $temperatures end]
    set vf [lindex $veb end]
    set sink [expr {$sink_thermal_voltages * [eldref::equations::thermal_voltage [expr {$t + 273.15}]]}]
    set chosen ""
    foreach width $pair_widths {
        if {$width * $pair_length < $pair_area} {
            continue
        }
        set low ""
        foreach corner $eldref::tables::corners {
            set tail [pair_tail $tables $corner $width $vf $t]
            if {$low eq "" || $tail < $low} {
                set low $tail
                set where $corner
            }
        }
        set chosen [list $width $low $where]
        if {$low >= $sink} {
            break
        }
    }
    lassign $chosen width tail corner
    if {$tail < $sink} {
        error "$file: at the $corner corner and [number $t] C the opamp tail sits at [fixed $tail 3] V\
            with the widest input pair of [number $width]/[number $pair_length],\
            [expr {round(($sink - $tail) * 1000)}] mV short of the [fixed $sink 3] V that the tail sink needs"
    }
    dict set result tail [dict create width $width length $pair_length voltage $tail corner $corner \
        temperature $t need $sink]
    return $result
}

# The tail node of the input pair, VF less the pair's VGS at half the tail current. The
# pair's body bias is the tail node itself, so a few passes settle it.
proc eldref::sizing::pair_tail {tables corner width vf t} {
    variable pair_length
    variable tail_current
    set tail 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set body [expr {min(0.4, max(0.0, $tail))}]
        set tail [expr {$vf - [eldref::tables::vgs $tables $corner n [expr {$tail_current / 2}] \
            $width $pair_length $body $t]}]
    }
    return $tail
}

# sizing file

proc eldref::sizing::write {result path command} {
    variable pnp_device
    variable pnp_pitch
    variable array_units
    variable strip_width
    variable rows
    variable dummies_per_row
    variable anchor
    set spec [dict get $result spec]
    set n [dict get $spec n]
    set counts [dict get $result counts]
    set fit [dict get $result fit]
    set exact [dict get $result exact]
    set headroom [dict get $result headroom]
    set mirror [dict get $headroom mirror]
    set cascode [dict get $headroom cascode]
    set node [dict get $headroom branch_node]
    set errors [dict get $result ratio_error]
    set rounded [dict get $result rounded]
    set impedances [dict get $result impedances]
    lassign [dict get $result strip_60] cold warm hot

    set lines [list \
        "# written by $command from [dict get $spec file], edit the specification and run it again" \
        "cell: eldref_bgr" \
        "window: [dict get $spec name]" \
        "supply_v: \[[dict get $spec vdd_min], [dict get $spec vdd_max]\]" \
        "temperature_c: \[[number [dict get $spec temp_min]], [number [dict get $spec temp_max]]\]" \
        "" \
        "pnp:" \
        "  device: $pnp_device" \
        "  n: $n" \
        "  q1_units: 1" \
        "  q8_units: $n" \
        "  reference_units: 1" \
        "  dummy_units: [expr {$array_units - 2 - $n}]" \
        "  pitch_um: $pnp_pitch" \
        "  current_ua: [number [expr {[dict get $spec pnp_current] * 1e6}]]" \
        "" \
        "resistor:" \
        "  device: [dict get $spec device]" \
        "  width_um: $strip_width" \
        "  length_um: [fixed [dict get $result unit length] 2]" \
        "  unit_ohm: [dict get $result unit ohm]" \
        "  rows: $rows" \
        "  strip_60um_ohm: \[[expr {round($cold)}], [expr {round($warm)}], [expr {round($hot)}]\]" \
        "  temperature_coefficient: [expr {[dict get $result flat_resistor] ? {none in the simulator} : {modelled}}]" \
        "" \
        "counts:" \
        "  r2a: [dict get $counts r2a]" \
        "  r2b: [dict get $counts r2b]" \
        "  r3: [dict get $counts r3]" \
        "  r4: [dict get $counts r4]" \
        "  dummies_per_row: $dummies_per_row" \
        "" \
        "vbe_fit:" \
        "  t0_c: [number $anchor]" \
        "  veb0_v: [fixed [dict get $fit veb0] 5]" \
        "  vg0_v: [fixed [dict get $fit vg0] 5]" \
        "  eta_minus_alpha: [fixed [dict get $fit eta_alpha] 4]" \
        "  max_residual_uv: [number [expr {[dict get $fit max_residual] * 1e6}] 3]" \
        "  centre_c: [number [dict get $result centre]]" \
        "  slope_mv_per_c: [fixed [expr {[dict get $result slope] * 1e3}] 4]" \
        "" \
        "ptat:" \
        "  delta_vf_mv: [fixed [expr {[dict get $result dvf anchor] * 1e3}] 3]" \
        "  vt_ln_n_mv: [fixed [expr {[dict get $result dvf ideal] * 1e3}] 3]" \
        "  slope_uv_per_c: [fixed [expr {[dict get $result dvf slope] * 1e6}] 3]" \
        "" \
        "exact:" \
        "  r2_ohm: [expr {round([dict get $exact r2])}]" \
        "  r3_ohm: [expr {round([dict get $exact r3])}]" \
        "  r4_ohm: [expr {round([dict get $exact r4])}]" \
        "  r2_over_r3: [fixed [dict get $exact ratio] 4]" \
        "" \
        "rounding:" \
        "  r2_over_r3_error_pct: [fixed [expr {[dict get $errors r2_r3] * 100}] 3]" \
        "  r4_over_r3_error_pct: [fixed [expr {[dict get $errors r4_r3] * 100}] 3]" \
        "  vref_v: [fixed [dict get $rounded vref] 4]" \
        "  vref_error_mv: [fixed [expr {([dict get $rounded vref] - [dict get $spec vref]) * 1e3}] 2]" \
        "  slope_uv_per_c: [fixed [expr {[dict get $rounded residual] * 1e6}] 2]" \
        "" \
        {*}[null_lines $result] \
        "loop:" \
        "  branch_current_ua: [fixed [expr {[dict get $result branch_anchor] * 1e6}] 3]" \
        "  za_ohm: [expr {round([dict get $impedances za])}]" \
        "  zb_ohm: [expr {round([dict get $impedances zb])}]" \
        "  offset_gain: [fixed [dict get $result offset_gain] 3]" \
        "  supply_current_ua: [fixed [expr {[dict get $result supply] * 1e6}] 2]" \
        "" \
        "mirror:" \
        "  w_um: [number [dict get $mirror width]]" \
        "  l_um: [number [dict get $mirror length]]" \
        "  cascode_w_um: [number [dict get $cascode width]]" \
        "  cascode_l_um: [number [dict get $cascode length]]" \
        "" \
        {*}[device_lines [dict get $result devices]] \
        "headroom:" \
        "  mirror_gate_v: [fixed [dict get $mirror gate] 3]" \
        "  mirror_gate_need_v: [fixed [dict get $mirror need] 3]" \
        "  mirror_gate_at: \[[dict get $mirror corner], [number [dict get $mirror temperature]], [dict get $spec vdd_min]\]" \
        "  cascode_gate_v: [fixed [dict get $cascode gate] 3]" \
        "  cascode_gate_need_v: [fixed [dict get $cascode need] 3]" \
        "  cascode_gate_at: \[[dict get $cascode corner], [number [dict get $cascode temperature]], [dict get $spec vdd_min]\]" \
        "  branch_node_v: [fixed [dict get $node voltage] 3]" \
        "  branch_node_room_v: [fixed [dict get $node room] 3]" \
        "  opamp_tail_v: [fixed [dict get $headroom tail voltage] 3]" \
        "  opamp_tail_need_v: [fixed [dict get $headroom tail need] 3]" \
        "  opamp_tail_at: \[[dict get $headroom tail corner], [number [dict get $headroom tail temperature]]\]" \
    ]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc eldref::sizing::null_lines {result} {
    if {![dict exists $result null]} {
        return {}
    }
    set null [dict get $result null]
    list "null:" \
        "  passes: [dict get $null passes]" \
        "  r2_over_r3: [fixed [dict get $null ratio] 4]" \
        "  slope_uv_per_c: [fixed [expr {[dict get $null slope] * 1e6}] 3]" \
        "  supply_v: [number [dict get $null vdd]]" \
        "  residual_slope_uv_per_c: [fixed [expr {[dict get $null residual] * 1e6}] 2]" \
        "  box_ppm_per_c: [fixed [dict get $null box] 2]" \
        "  vref_v: [fixed [dict get $null vref] 4]" \
        "  vref_error_mv: [fixed [expr {([dict get $null vref] - [dict get $result spec vref]) * 1e3}] 2]" \
        "" \
        {*}[rejection_lines $result]
}

proc eldref::sizing::rejection_lines {result} {
    if {![dict exists $result rejection]} {
        return {}
    }
    set rejection [dict get $result rejection]
    list "rejection:" \
        "  lowest_db: [fixed [dict get $rejection lowest] 1]" \
        "  need_db: [number [dict get $rejection need]]" \
        "  lowest_at: \[[dict get $rejection process], [number [dict get $rejection temperature]], [number [dict get $rejection vdd]]\]" \
        "  cascode_lengths_tried: \[[join [lmap length [dict get $rejection tried] {number $length}] {, }]\]" \
        ""
}

proc eldref::sizing::device_lines {devices} {
    variable stacks
    set lines {"stacks:"}
    dict for {name count} $stacks {
        lappend lines "  $name: $count"
    }
    lappend lines ""
    foreach {cell section} {eldref_bgr devices eldref_opamp opamp} {
        lappend lines "$section:"
        dict for {name size} [dict get $devices $cell] {
            lassign $size width length
            lappend lines "  $name: \[[number $width], [number $length]\]"
        }
        lappend lines ""
    }
    return $lines
}

# report

proc eldref::sizing::report {result} {
    set spec [dict get $result spec]
    set fit [dict get $result fit]
    set counts [dict get $result counts]
    set exact [dict get $result exact]
    set headroom [dict get $result headroom]
    lassign [dict get $result strip_60] cold warm hot
    set lines {}
    set low [lindex [dict get $result vf_curve] 0 0]
    set high [lindex [dict get $result vf_curve] 0 end]
    lappend lines [format "resistor: %s, a 60 um strip is %.0f, %.0f and %.0f ohm at %s, 27 and %s C" \
        [dict get $spec resistor] $cold $warm $hot [number $low] [number $high]]
    if {[dict get $result flat_resistor]} {
        lappend lines "resistor: [dict get $spec resistor] carries no temperature coefficient in the\
            simulator, so the temperature behaviour of this sizing holds in simulation only"
    }
    lappend lines [format "unit: %.2f um strip of %d ohm at 27 C, R3 of %d units" \
        [dict get $result unit length] [dict get $result unit ohm] [dict get $counts r3]]
    lappend lines [format "fit: VG0 = %.4f V, eta - alpha = %.3f, VEB0 = %.4f V at 27 C, largest residual %.1f uV" \
        [dict get $fit vg0] [dict get $fit eta_alpha] [dict get $fit veb0] \
        [expr {[dict get $fit max_residual] * 1e6}]]
    lappend lines [format "fit: slope %.4f mV/C at the centre, %.4g C" \
        [expr {[dict get $result slope] * 1e3}] [dict get $result centre]]
    lappend lines [format "fit: %.4f mV/C over -20 to 120 C, beside the thesis's -1.812 mV/C, compared only" \
        [expr {[dict get $result thesis_slope] * 1e3}]]
    lappend lines [format "ptat: delta VF %.3f mV at 27 C against Vt ln n of %.3f mV, slope %.2f uV/C at the centre" \
        [expr {[dict get $result dvf anchor] * 1e3}] [expr {[dict get $result dvf ideal] * 1e3}] \
        [expr {[dict get $result dvf slope] * 1e6}]]
    lappend lines [format "equations: R2/R3 = %.4f, R2 = %.0f, R3 = %.0f, R4 = %.0f ohm" \
        [dict get $exact ratio] [dict get $exact r2] [dict get $exact r3] [dict get $exact r4]]
    lappend lines [format "units: R2a = R2b = %d, R3 = %d, R4 = %d; R2/R3 off by %+.3f%%, R4/R3 by %+.3f%%" \
        [dict get $counts r2a] [dict get $counts r3] [dict get $counts r4] \
        [expr {[dict get $result ratio_error r2_r3] * 100}] [expr {[dict get $result ratio_error r4_r3] * 100}]]
    lappend lines [format "rounded: VREF %.4f V at 27 C, residual slope %+.2f uV/C, offset gain %.3f" \
        [dict get $result rounded vref] [expr {[dict get $result rounded residual] * 1e6}] \
        [dict get $result offset_gain]]
    lappend lines [format "supply: %.2f uA at tt against a budget of %.4g uA" \
        [expr {[dict get $result supply] * 1e6}] [expr {[dict get $spec budget_current] * 1e6}]]
    set mirror [dict get $headroom mirror]
    set cascode [dict get $headroom cascode]
    lappend lines [format "headroom: mirror %s/%s, gate %.3f V at %s, %s C (needs %.3f V)" \
        [number [dict get $mirror width]] [number [dict get $mirror length]] [dict get $mirror gate] \
        [dict get $mirror corner] [number [dict get $mirror temperature]] [dict get $mirror need]]
    lappend lines [format "headroom: cascode gate %.3f V at %s, %s C (needs %.3f V)" \
        [dict get $cascode gate] [dict get $cascode corner] [number [dict get $cascode temperature]] \
        [dict get $cascode need]]
    lappend lines [format "headroom: branch node %.3f V against %.3f V of room" \
        [dict get $headroom branch_node voltage] [dict get $headroom branch_node room]]
    set tail [dict get $headroom tail]
    lappend lines [format "headroom: input pair %s/%s, opamp tail %.3f V at %s, %s C (needs %.3f V)" \
        [number [dict get $tail width]] [number [dict get $tail length]] [dict get $tail voltage] \
        [dict get $tail corner] [number [dict get $tail temperature]] [dict get $tail need]]
    join $lines \n
}
