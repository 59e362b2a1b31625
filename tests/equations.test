package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref
namespace import ::eldref::equations::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc refusal {script} {
    set code [catch {uplevel 1 $script} message]
    return "$code $message"
}

# synthetic veb over -40 to 125 C
# The 5 C grid skips 27 C, so the reference point is added to it: vbe_fit takes VEB0
# from the data at T0.
set known_vg0 1.17
set known_eta_alpha 3.0
set known_veb0 0.69
set temperatures {}
for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
    lappend temperatures $celsius
}
set temperatures [lsort -real [linsert $temperatures 0 27]]
set synthetic {}
foreach celsius $temperatures {
    set T [expr {$celsius + 273.15}]
    lappend synthetic [expr {$known_vg0 - ($known_vg0 - $known_veb0) * $T / 300.15
        - $known_eta_alpha * 8.617333262e-5 * $T * log($T / 300.15)}]
}

# thesis figures

test equations-1.1 {k/q rounds to the thesis's 8.62e-5 V/K} -body {
    format %.2e [boltzmann_over_charge]
} -result 8.62e-05

test equations-1.2 {253.625 mV over -20 to 120 C rounds to the thesis's 1.812 mV/C} -body {
    format %.3f [expr {253.625 / 140}]
} -result 1.812

test equations-1.3 {psrr_db of 100 against 42.077 gives the thesis's 7.5191 dB} -body {
    format %.4f [psrr_db 100 42.077]
} -result 7.5191

# reference output

test equations-2.1 {banba_vref against a hand calculation} -body {
    # Vt at 300 K is 25.851999786 mV, Vt ln 8 is 53.757722 mV.
    # 0.65 / 400k = 1.625 uA, 53.757722 mV / 40k = 1.3439431 uA
    # 200k * 2.9689431 uA = 0.59378862 V
    near [banba_vref 400e3 40e3 200e3 0.65 8 300] 0.59378862 1e-7
} -result 1

test equations-2.2 {thesis_vout against a hand calculation} -body {
    # 0.62 / (50k + 450k) = 1.24 uA, plus 4 uA is 5.24 uA
    # 5.24 uA * 120k = 0.6288 V
    near [thesis_vout 0.62 50e3 450e3 120e3 4e-6] 0.6288 1e-12
} -result 1

# amplifier input network

test equations-3.1 {branch_impedances at the operating point against a hand calculation} -body {
    # Vt at 300.15 K is 25.864926 mV, so 1/gm at 1.5 uA is 17243.284 Ohm.
    # za = 350k || 17243.284 = 16433.655 Ohm
    # zb = 350k || 53243.284 = 46213.167 Ohm
    set impedances [branch_impedances 350e3 36e3 1.5e-6 300.15]
    list [near [dict get $impedances za] 16433.655 1e-7] [near [dict get $impedances zb] 46213.167 1e-7]
} -result {1 1}

test equations-3.2 {offset_gain is R4 over ZB - ZA, not R4 over R3} -body {
    # 175k / (46213.167 - 16433.655) = 5.876523
    near [offset_gain 175e3 16433.655 46213.167] 5.876523 1e-6
} -result 1

# vbe temperature fit

test equations-4.1 {vbe_fit recovers VG0 and eta - alpha from clean data} -body {
    set fit [vbe_fit $temperatures $synthetic 27]
    list [expr {abs([dict get $fit vg0] - $known_vg0) < 1e-6}] \
        [expr {abs([dict get $fit eta_alpha] - $known_eta_alpha) < 1e-6}] \
        [expr {[dict get $fit max_residual] < 1e-9}]
} -result {1 1 1}

test equations-4.2 {max_residual of vbe_fit reports a 1 mV step at 50 C} -body {
    # Least squares soaks up about 0.6% of the step, so allow 5%: a factor of 2 still fails.
    set index [lsearch -exact $temperatures 50]
    set perturbed [lreplace $synthetic $index $index [expr {[lindex $synthetic $index] + 1e-3}]]
    near [dict get [vbe_fit $temperatures $perturbed 27] max_residual] 1e-3 0.05
} -result 1

test equations-5.1 {vbe_value at T0 returns VEB0} -body {
    set fit [vbe_fit $temperatures $synthetic 27]
    near [vbe_value $fit 27] $known_veb0 1e-12
} -result 1

test equations-5.2 {vbe_slope against a central difference of vbe_value} -body {
    set fit [vbe_fit $temperatures $synthetic 27]
    set result {}
    foreach celsius {-40 27 125} {
        set difference [expr {([vbe_value $fit [expr {$celsius + 0.01}]]
            - [vbe_value $fit [expr {$celsius - 0.01}]]) / 0.02}]
        lappend result [near [vbe_slope $fit $celsius] $difference 1e-6]
    }
    set result
} -result {1 1 1}

# temperature null

test equations-6.1 {null_ratio for -1.85 mV/K and n = 8 against a hand calculation} -body {
    # (k/q) ln 8 = 1.7919241e-4 V/K, 1.85e-3 / 1.7919241e-4 = 10.324098
    near [null_ratio -1.85e-3 8 27] 10.324098 1e-7
} -result 1

# refusals

test equations-7.1 {vbe_fit refuses lists of unequal length} -body {
    refusal {vbe_fit {-40 27 125} {0.85 0.69} 27}
} -match glob -result {1 *temperatures_c*veb*}

test equations-7.2 {vbe_fit refuses fewer than 3 points} -body {
    refusal {vbe_fit {27 125} {0.69 0.5} 27}
} -match glob -result {1 *at least 3*}

test equations-7.3 {vbe_fit refuses a garbled value} -body {
    refusal {vbe_fit {-40 27 125} {0.85 abc 0.5} 27}
} -match glob -result {1 *veb*abc*}

test equations-7.4 {null_ratio refuses n = 1} -body {
    refusal {null_ratio -1.85e-3 1 27}
} -match glob -result {1 n *}

test equations-7.5 {offset_gain refuses ZB not above ZA} -body {
    concat [refusal {offset_gain 175e3 46213.167 16433.655}] [refusal {offset_gain 175e3 16433.655 16433.655}]
} -match glob -result {1 ZB * 1 ZB *}

test equations-7.6 {psrr_db refuses a zero output change} -body {
    refusal {psrr_db 100 0}
} -match glob -result {1 output_change *}

test equations-7.7 {vbe_fit refuses a T0 outside the data} -body {
    refusal {vbe_fit {-40 25 125} {0.85 0.69 0.5} 27}
} -match glob -result {1 T0_c *}

test equations-7.8 {vbe_fit refuses a singular system} -body {
    refusal {vbe_fit {27 27 27} {0.69 0.69 0.69} 27}
} -match glob -result {1 *singular*}

test equations-7.9 {banba_vref refuses a negative resistance} -body {
    refusal {banba_vref 400e3 -40e3 200e3 0.65 8 300}
} -match glob -result {1 R3 *}

cleanupTests
