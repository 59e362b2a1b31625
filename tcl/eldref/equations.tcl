namespace eval eldref::equations {
    variable k_over_q 8.617333262e-5
    variable kelvin_offset 273.15

    namespace export boltzmann_over_charge thermal_voltage banba_vref thesis_vout \
        branch_impedances offset_gain psrr_db vbe_fit vbe_value vbe_slope null_ratio
}

# argument checks

proc eldref::equations::require_number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$name must be a finite number, got \"$value\""
    }
}

proc eldref::equations::require_positive {name value} {
    require_number $name $value
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
}

proc eldref::equations::require_ratio {name value} {
    require_number $name $value
    if {$value < 2} {
        error "$name must be at least 2, got $value"
    }
}

proc eldref::equations::require_celsius {name value} {
    variable kelvin_offset
    require_number $name $value
    if {$value + $kelvin_offset <= 0} {
        error "$name must lie above absolute zero, got $value C"
    }
}

proc eldref::equations::kelvin {celsius} {
    variable kelvin_offset
    expr {$celsius + $kelvin_offset}
}

# physical constants

proc eldref::equations::boltzmann_over_charge {} {
    variable k_over_q
    return $k_over_q
}

proc eldref::equations::thermal_voltage {T} {
    variable k_over_q
    require_positive T $T
    expr {$k_over_q * $T}
}

# reference output

proc eldref::equations::banba_vref {R2 R3 R4 VF n T} {
    foreach name {R2 R3 R4 VF T} {
        require_positive $name [set $name]
    }
    require_ratio n $n
    set Vt [thermal_voltage $T]
    expr {$R4 * ($VF / $R2 + $Vt * log($n) / $R3)}
}

proc eldref::equations::thesis_vout {VBE R1 R2 R3 I2} {
    foreach name {VBE R1 R2 R3} {
        require_positive $name [set $name]
    }
    require_number I2 $I2
    expr {($VBE / ($R1 + $R2) + $I2) * $R3}
}

# amplifier input network

proc eldref::equations::branch_impedances {R2 R3 I T} {
    foreach name {R2 R3 I T} {
        require_positive $name [set $name]
    }
    set emitter [expr {[thermal_voltage $T] / $I}]
    set za [expr {$R2 * $emitter / ($R2 + $emitter)}]
    set leg [expr {$R3 + $emitter}]
    set zb [expr {$R2 * $leg / ($R2 + $leg)}]
    dict create za $za zb $zb
}

proc eldref::equations::offset_gain {R4 ZA ZB} {
    foreach name {R4 ZA ZB} {
        require_positive $name [set $name]
    }
    if {$ZB <= $ZA} {
        error "ZB must exceed ZA, got ZB $ZB and ZA $ZA"
    }
    expr {$R4 / ($ZB - $ZA)}
}

proc eldref::equations::psrr_db {supply_change output_change} {
    require_number supply_change $supply_change
    require_number output_change $output_change
    if {$supply_change == 0} {
        error "supply_change must not be zero"
    }
    if {$output_change == 0} {
        error "output_change must not be zero"
    }
    expr {20.0 * log10(abs($supply_change) / abs($output_change))}
}

# vbe temperature fit

proc eldref::equations::vbe_fit {temperatures_c veb T0_c} {
    variable k_over_q
    if {[llength $temperatures_c] != [llength $veb]} {
        error "temperatures_c and veb differ in length:\
            [llength $temperatures_c] against [llength $veb]"
    }
    if {[llength $temperatures_c] < 3} {
        error "temperatures_c needs at least 3 points, got [llength $temperatures_c]"
    }
    foreach celsius $temperatures_c value $veb {
        require_celsius temperatures_c $celsius
        require_number veb $value
    }
    require_celsius T0_c $T0_c

    # reference point
    set index -1
    set position 0
    foreach celsius $temperatures_c {
        if {abs($celsius - $T0_c) < 1e-9} {
            set index $position
            break
        }
        incr position
    }
    if {$index < 0} {
        error "T0_c $T0_c is not one of temperatures_c"
    }
    set veb0 [lindex $veb $index]
    set t0 [kelvin $T0_c]

    # normal equations
    # With VEB0 pinned, y - VEB0 T/T0 = VG0 (1 - T/T0) - (eta - alpha) Vt ln(T/T0).
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set b1 0.0
    set b2 0.0
    set rows {}
    foreach celsius $temperatures_c value $veb {
        set T [kelvin $celsius]
        set f1 [expr {1.0 - $T / $t0}]
        set f2 [expr {-$k_over_q * $T * log($T / $t0)}]
        set y [expr {$value - $veb0 * $T / $t0}]
        set s11 [expr {$s11 + $f1 * $f1}]
        set s12 [expr {$s12 + $f1 * $f2}]
        set s22 [expr {$s22 + $f2 * $f2}]
        set b1 [expr {$b1 + $f1 * $y}]
        set b2 [expr {$b2 + $f2 * $y}]
        lappend rows $f1 $f2 $y
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]

    # The two basis functions are nearly collinear over a narrow span, so judge the
    # determinant against the diagonal rather than against an absolute floor.
    if {$s11 == 0 || $s22 == 0 || abs($determinant) <= 1e-12 * $s11 * $s22} {
        error "vbe_fit system is singular: the temperatures do not separate VG0 from eta_alpha"
    }
    set vg0 [expr {($b1 * $s22 - $b2 * $s12) / $determinant}]
    set eta_alpha [expr {($s11 * $b2 - $s12 * $b1) / $determinant}]

    # residuals
    set max_residual 0.0
    foreach {f1 f2 y} $rows {
        set residual [expr {abs($y - $vg0 * $f1 - $eta_alpha * $f2)}]
        if {$residual > $max_residual} {
            set max_residual $residual
        }
    }

    dict create vg0 $vg0 eta_alpha $eta_alpha veb0 $veb0 t0 $t0 max_residual $max_residual
}

proc eldref::equations::fit_terms {fit T_c} {
    foreach key {vg0 eta_alpha veb0 t0} {
        if {![dict exists $fit $key]} {
            error "fit lacks $key"
        }
        require_number "fit $key" [dict get $fit $key]
    }
    require_positive "fit t0" [dict get $fit t0]
    require_celsius T_c $T_c
    lmap key {vg0 eta_alpha veb0 t0} {dict get $fit $key}
}

proc eldref::equations::vbe_value {fit T_c} {
    variable k_over_q
    lassign [fit_terms $fit $T_c] vg0 eta_alpha veb0 t0
    set T [kelvin $T_c]
    expr {$vg0 - ($vg0 - $veb0) * $T / $t0 - $eta_alpha * $k_over_q * $T * log($T / $t0)}
}

proc eldref::equations::vbe_slope {fit T_c} {
    variable k_over_q
    lassign [fit_terms $fit $T_c] vg0 eta_alpha veb0 t0
    set T [kelvin $T_c]
    expr {-($vg0 - $veb0) / $t0 - $eta_alpha * $k_over_q * (log($T / $t0) + 1.0)}
}

# temperature null

# T_c is checked but does not enter the ratio: it only records where the caller took
# the slope, since a shared resistor coefficient cancels out of dVREF/dT.
proc eldref::equations::null_ratio {slope n T_c} {
    variable k_over_q
    require_number slope $slope
    require_ratio n $n
    require_celsius T_c $T_c
    expr {-$slope / ($k_over_q * log($n))}
}
