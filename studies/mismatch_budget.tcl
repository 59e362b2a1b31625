set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require eldref
package require yaml

set folder build/mismatch_budget
set netlist build/eldref_bgr/netlist/eldref_bgr.spice
set sizing_file views/eldref_bgr.sizing.yaml
foreach path [list $netlist $sizing_file] {
    if {![file readable $path]} {
        error "no readable $path"
    }
}
file mkdir $folder
set sizing [yaml::yaml2dict -file $sizing_file]

set vdd 1.8
set temperature 27
set seeds {}
for {set seed 1} {$seed <= 40} {incr seed} {
    lappend seeds $seed
}
set device_seeds {1 2}
set device_count 200

# The kit divides each mismatch term by the square root of the instance parameter mult,
# which sizes nothing else, so mult=1e12 leaves an instance at its nominal value.
set switched_off 1e12

interp alias {} read_text {} eldref::ngspice::read_file
interp alias {} write_text {} eldref::ngspice::write_file

proc quote {text} {
    eldref::ngspice::quote $text
}

proc sample_deviation {values} {
    expr {[eldref::mismatch::spread $values] / 3.0}
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum)}
}

# kit

# tt_mm parameters, and its files as one text
proc kit_section {name} {
    set library [eldref::ngspice::library]
    set parameters {}
    set files {}
    set inside 0
    set ended 0
    foreach line [split [read_text $library] \n] {
        if {!$inside} {
            set inside [regexp -nocase "^\\.lib\\s+[quote $name]\\s*\$" $line]
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            set ended 1
            break
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend files [file join [file dirname $library] $path]
        }
    }
    if {!$ended || [llength $files] == 0} {
        error "the kit's library $library has no complete section $name"
    }
    set lines {}
    foreach path $files {
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*\*} $line]} {
                continue
            }
            if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] $rest"
            } else {
                lappend lines $line
            }
        }
    }
    list $parameters [string tolower [join $lines \n]]
}

proc kit_parameter {text name} {
    set found [regexp -all -inline -- "\\m[quote $name]\\s*=\\s*(\[^\\s;\]+)" $text]
    if {[llength $found] != 2} {
        error "the kit defines $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "the kit's $name is '$value', not a number"
    }
    return $value
}

proc kit_subckt {text name} {
    set found [regexp -all -inline -indices -- "\n\\.subckt\\s+[quote $name]\\s" $text]
    if {[llength $found] != 1} {
        error "the kit defines subcircuit $name [llength $found] times, not once"
    }
    set from [lindex $found 0 0]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} {
        error "the kit's subcircuit $name has no end"
    }
    string range $text $from $to
}

# kit text with any blanks between the characters of a literal
proc loose {text} {
    join [lmap character [split $text ""] {quote $character}] {\s*}
}

# each # in the template stands for a number
proc kit_numbers {body device template} {
    set pieces [split $template #]
    set pattern [join [lmap piece $pieces {loose $piece}] {\s*([-+0-9.e]+)\s*}]
    set found [regexp -all -inline -- $pattern $body]
    set count [expr {[llength $found] / [llength $pieces]}]
    if {$count != 1} {
        error "the kit's $device model holds $template $count times, not once"
    }
    set numbers [lrange $found 1 end]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "the kit's $device model has '$number' where $template wants a number"
        }
    }
    return $numbers
}

proc kit_holds {body device pattern} {
    if {![regexp -- $pattern $body]} {
        error "the kit's $device model no longer matches $pattern"
    }
}

lassign [kit_section tt_mm] section kit
foreach name {mc_mm_switch mismatch_factor} {
    if {![dict exists $section $name] || ![string is double -strict [dict get $section $name]]} {
        error "the kit's tt_mm section sets no number for $name"
    }
}
set mismatch_on [expr {[dict get $section mc_mm_switch] * [dict get $section mismatch_factor]}]
if {$mismatch_on <= 0} {
    error "the kit's tt_mm section leaves mismatch off"
}
set term {*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt}

set body [kit_subckt $kit sky130_fd_pr__nfet_01v8]
kit_numbers $body nfet_01v8 "swx_vth={sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8${term}(l*w*mult)+"
set nfet_shape [kit_numbers $body nfet_01v8 {delvto={swx_vth*(#*#/l+#)*(#*#/w+#)*(#*#/(w*l)+#)}}]

set body [kit_subckt $kit sky130_fd_pr__pfet_01v8]
kit_numbers $body pfet_01v8 "*(#*#/(w*l)+#)+sw_mm_vth0_sky130_fd_pr__pfet_01v8${term}(l*w*mult)}"

set body [kit_subckt $kit sky130_fd_pr__res_high_po]
kit_numbers $body res_high_po "rsh={rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head${term}(w*mult))}"
kit_numbers $body res_high_po "rsh={sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po${term}(w*l*mult))}"

set pnp_device [string tolower [dict get $sizing pnp device]]
set body [kit_subckt $kit $pnp_device]
set pnp_bf_share [kit_numbers $body $pnp_device "mm_bf={#*sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_bf${term}(mult)}"]
set pnp_is_share [kit_numbers $body $pnp_device "mm_is={#*sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_is${term}(mult)}"]
foreach {name factor} {bf (1+mm_bf) ise (1-mm_bf) is (1+mm_is)} {
    kit_holds $body $pnp_device "\\m$name\\s*=\\s*'\[^'\]*[loose *$factor]\\s*'"
}

set coefficient [dict create]
foreach {key name} {
    nfet sw_mm_vth0_sky130_fd_pr__nfet_01v8
    pfet sw_mm_vth0_sky130_fd_pr__pfet_01v8
    body sw_mm_sky130_fd_pr__res_high_po
    head sw_mm_sky130_fd_pr__res_generic_po_head
    bf sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_bf
    is sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_is
} {
    dict set coefficient $key [expr {$mismatch_on * [kit_parameter $kit $name]}]
}
dict set coefficient bf [expr {$pnp_bf_share * [dict get $coefficient bf]}]
dict set coefficient is [expr {$pnp_is_share * [dict get $coefficient is]}]

# one device's threshold deviation, as the kit's delvto term gives it
proc threshold_sigma {kind width length} {
    global coefficient nfet_shape
    set sigma [expr {[dict get $coefficient $kind] / sqrt($width * $length)}]
    if {$kind eq "nfet"} {
        lassign $nfet_shape a b c d e f g h i
        set sigma [expr {$sigma * ($a * $b / $length + $c) * ($d * $e / $width + $f) *
            ($g * $h / ($width * $length) + $i)}]
    }
    return $sigma
}

# single devices

set resistor_device [dict get $sizing resistor device]
set resistor_width [dict get $sizing resistor width_um]
set resistor_length [dict get $sizing resistor length_um]
set pnp_current [expr {[dict get $sizing pnp current_ua] * 1e-6}]
set q8_units [dict get $sizing pnp q8_units]
set r3_units [dict get $sizing counts r3]

set device_sizes [list \
    pm pfet {*}[dict get $sizing devices MA] \
    pf pfet {*}[dict get $sizing opamp MF1] \
    ni nfet {*}[dict get $sizing opamp MIN1] \
    nm nfet {*}[dict get $sizing opamp MNM1] \
    ru resistor 1 {} \
    rs resistor $r3_units {} \
    qu pnp 1 {} \
    qe pnp $q8_units {}]

# Each MOS is diode-connected at 1 uA, so its gate voltage moves by exactly its threshold
# shift, the only MOS mismatch the kit models.
proc device_deck {corner seed} {
    global device_sizes device_count resistor_device resistor_length pnp_device pnp_current
    set lines [list "* single devices at $corner" ".lib [eldref::ngspice::library] $corner" \
        ".options seed=$seed" ".temp $::temperature"]
    set nodes {}
    foreach {tag kind a b} $device_sizes {
        for {set i 1} {$i <= $device_count} {incr i} {
            set node $tag$i
            lappend nodes $node
            switch -- $kind {
                nfet {
                    lappend lines "i$node 0 $node 1u" \
                        "x$node $node $node 0 0 sky130_fd_pr__nfet_01v8 W=$a L=$b nf=1"
                }
                pfet {
                    lappend lines "i$node 0 $node 1u" \
                        "x$node 0 0 $node $node sky130_fd_pr__pfet_01v8 W=$a L=$b nf=1"
                }
                resistor {
                    lappend lines "i$node 0 $node 10u"
                    set top $node
                    for {set unit 1} {$unit <= $a} {incr unit} {
                        set bottom [expr {$unit == $a ? 0 : "${node}_$unit"}]
                        lappend lines "x${node}_$unit $top $bottom 0 $resistor_device L=$resistor_length"
                        set top $bottom
                    }
                }
                pnp {
                    lappend lines "i$node 0 $node $pnp_current"
                    for {set unit 1} {$unit <= $a} {incr unit} {
                        lappend lines "x${node}_$unit 0 0 $node $pnp_device"
                    }
                }
            }
        }
    }
    lappend lines .control op
    for {set i 0} {$i < [llength $nodes]} {incr i 40} {
        lappend lines "print [lmap node [lrange $nodes $i [expr {$i + 39}]] {string cat v( $node )}]"
    }
    if {$corner eq "tt"} {
        foreach {name vector} [list \
            body_ohm @r.xru1_1.x0.rbody\[resistance\] head_ohm @r.xru1_1.x0.rhead\[resistance\] \
            unit_ib @q.xqu1_1.q$pnp_device\[ib\] unit_ic @q.xqu1_1.q$pnp_device\[ic\] \
            eight_ib @q.xqe1_1.q$pnp_device\[ib\] eight_ic @q.xqe1_1.q$pnp_device\[ic\]] {
            lappend lines "let $name = $vector" "echo \"$name = \$&$name\""
        }
    }
    lappend lines .endc .end
    join $lines \n
}

set runs [dict create nominal [device_deck tt 1]]
foreach seed $device_seeds {
    dict set runs seed$seed [device_deck tt_mm $seed]
}
set logs [eldref::ngspice::run_all $folder/devices $runs]
set device_values [dict create]
dict for {name log} $logs {
    foreach {line node value} [regexp -all -inline -line {^v\((\w+)\)\s*=\s*(\S+)\s*$} $log] {
        if {![string is double -strict $value]} {
            error "device run $name gives '$value' for node $node"
        }
        dict set device_values $name $node $value
    }
}
set nominal_figures [eldref::ngspice::figures [dict get $logs nominal] \
    {body_ohm head_ohm unit_ib unit_ic eight_ib eight_ic}]

proc device_samples {run tag} {
    global device_values device_count
    set values {}
    for {set i 1} {$i <= $device_count} {incr i} {
        if {![dict exists $device_values $run $tag$i]} {
            error "device run $run prints no voltage for $tag$i"
        }
        lappend values [dict get $device_values $run $tag$i]
    }
    return $values
}

# threshold in V, resistance as a fraction, emitter-base voltage in V
set thermal [eldref::equations::thermal_voltage [eldref::equations::kelvin $temperature]]
dict with nominal_figures {
    set body_sigma [expr {[dict get $coefficient body] / sqrt($resistor_width * $resistor_length)}]
    set head_sigma [expr {[dict get $coefficient head] / sqrt($resistor_width)}]
    set unit_sigma [expr {hypot($body_ohm * $body_sigma, $head_ohm * $head_sigma) / ($body_ohm + $head_ohm)}]
    set unit_base [expr {abs($unit_ib) / (abs($unit_ib) + abs($unit_ic))}]
    set eight_base [expr {abs($eight_ib) / (abs($eight_ib) + abs($eight_ic))}]
}
set device_rows {}
foreach {tag kind a b} $device_sizes {
    set samples {}
    foreach seed $device_seeds {
        lappend samples {*}[device_samples seed$seed $tag]
    }
    set measured [sample_deviation $samples]
    switch -- $kind {
        nfet - pfet {
            set evaluated [threshold_sigma $kind $a $b]
            set label "$kind ${a}/${b}, threshold"
            set unit mV
        }
        resistor {
            set evaluated [expr {$unit_sigma / sqrt($a)}]
            set measured [expr {$measured / [mean $samples]}]
            set label "$resistor_device x $a, resistance"
            set unit %
        }
        pnp {
            set base [expr {$a == 1 ? $unit_base : $eight_base}]
            set evaluated [expr {$thermal * hypot([dict get $coefficient is],
                [dict get $coefficient bf] * $base) / sqrt($a)}]
            set label "$pnp_device x $a at [dict get $sizing pnp current_ua] uA, VEB"
            set unit mV
        }
    }
    # four standard errors
    set error_bound [expr {4.0 / sqrt(2.0 * ([llength $samples] - 1))}]
    if {abs($measured / $evaluated - 1.0) > $error_bound} {
        error [format "%s: the kit's terms give %.4g, %d single devices give %.4g" \
            $label $evaluated [llength $samples] $measured]
    }
    dict set device_sigma $tag evaluated $evaluated
    dict set device_sigma $tag measured $measured
    set scale [expr {$unit eq "%" ? 100.0 : 1e3}]
    lappend device_rows [list $label [expr {$evaluated * $scale}] [expr {$measured * $scale}] $unit]
}

# operating point

set mos_paths {
    ma xdut.xmir.xma pfet mb xdut.xmir.xmb pfet m4 xdut.xmir.xm4 pfet
    mca xdut.xmir.xmca pfet mcb xdut.xmir.xmcb pfet mc4 xdut.xmir.xmc4 pfet
    min1 xdut.xop.xmin1 nfet min2 xdut.xop.xmin2 nfet
    mf1 xdut.xop.xmf1 pfet mf2 xdut.xop.xmf2 pfet
    mnm1 xdut.xop.xmnm1 nfet mnm2 xdut.xop.xmnm2 nfet
}
set op_lines [list "* eldref_bgr operating point" ".lib [eldref::ngspice::library] tt" \
    ".temp $temperature" ".include [file normalize $netlist]" \
    "vdd vdd 0 $vdd" "vpd pd 0 0" "xdut vdd 0 vref pd eldref_bgr" "cl vref 0 1p" .control \
    "optran 0 0 0 0.5u 100u 10u" op]
set op_names {}
foreach {name path kind} $mos_paths {
    foreach quantity {id gm gds} {
        lappend op_names ${name}_$quantity
        lappend op_lines "let ${name}_$quantity = abs(@m.$path.msky130_fd_pr__${kind}_01v8\[$quantity\])"
    }
}
foreach {name path} {q1 xdut.xpnp.xq1 q8 xdut.xpnp.xq8_0} {
    foreach quantity {gm gpi} {
        lappend op_names ${name}_$quantity
        lappend op_lines "let ${name}_$quantity = @q.$path.q$pnp_device\[$quantity\]"
    }
}
foreach {name path} {r2a xr2a_1 r2b xr2b_1 r3 xr3_1 r4 xr4_1} {
    lappend op_names ${name}_i
    lappend op_lines "let ${name}_i = abs(@r.xdut.xres.$path.x0.rbody\[i\])"
}
foreach {name node} {vref vref va xdut.va vb xdut.vb ve8 xdut.e8} {
    lappend op_names $name
    lappend op_lines "let $name = v($node)"
}
foreach name $op_names {
    lappend op_lines "echo \"$name = \$&$name\""
}
lappend op_lines .endc .end
set op_log [dict get [eldref::ngspice::run_all $folder/op [dict create op [join $op_lines \n]]] op]
set op_figures [eldref::ngspice::figures $op_log $op_names]
dict with op_figures {}

set r2a [expr {$va / $r2a_i}]
set r2b [expr {$vb / $r2b_i}]
set r3 [expr {($vb - $ve8) / $r3_i}]
set r4 [expr {$vref / $r4_i}]
set q1_conductance [expr {$q1_gm + $q1_gpi}]
set q8_resistance [expr {1.0 / ($q8_units * ($q8_gm + $q8_gpi))}]
set za [expr {1.0 / (1.0 / $r2a + $q1_conductance)}]
set zb [expr {1.0 / (1.0 / $r2b + 1.0 / ($r3 + $q8_resistance))}]
set gain [eldref::equations::offset_gain $r4 $za $zb]
set leg_a [expr {$za / ($zb - $za)}]
set leg_b [expr {1.0 + $leg_a}]
set pair_gm [expr {($min1_gm + $min2_gm) / 2.0}]

# budget

# A leg whose current is high by a fraction e moves VREF by VREF times e times the weight
# below, with leg_a = ZA / (ZB - ZA). A current j drawn at VA or VB moves it by R4 times j
# times leg_a or leg_b. The three weights sum to zero, as a common change cancels.
set budget {}
proc budget_row {group name sigma} {
    global budget
    dict lappend budget $group [list $name $sigma]
}

foreach {name weight} [list ma $leg_a mb $leg_b m4 1.0] {
    lassign [dict get $sizing devices [string toupper $name]] width length
    set share [expr {[set ${name}_gm] / [set ${name}_id] * [threshold_sigma pfet $width $length]}]
    budget_row mirror "leg [string toupper $name]" [expr {$vref * $weight * $share}]
}

foreach name {min1 min2} {
    lassign [dict get $sizing opamp [string toupper $name]] width length
    budget_row pair [string toupper $name] [expr {$gain * [threshold_sigma nfet $width $length]}]
}
foreach name {mf1 mf2} {
    lassign [dict get $sizing opamp [string toupper $name]] width length
    budget_row fold [string toupper $name] \
        [expr {$gain * [set ${name}_gm] / $pair_gm * [threshold_sigma pfet $width $length]}]
}
foreach name {mnm1 mnm2} {
    lassign [dict get $sizing opamp [string toupper $name]] width length
    budget_row nmos_mirror [string toupper $name] \
        [expr {$gain * [set ${name}_gm] / $pair_gm * [threshold_sigma nfet $width $length]}]
}

set unit_share [dict get $device_sigma ru evaluated]
foreach {name current weight} [list R2a $r2a_i $leg_a R2b $r2b_i $leg_b] {
    set units [dict get $sizing counts [string tolower $name]]
    budget_row resistors $name [expr {$r4 * $weight * $current * $unit_share / sqrt($units)}]
}
budget_row resistors R3 [expr {$r4 * $leg_b * $r3_i * $r3 / ($r3 + $q8_resistance) *
    $unit_share / sqrt($r3_units)}]
budget_row resistors R4 [expr {$vref * $unit_share / sqrt([dict get $sizing counts r4])}]

# PNPs, VEB shift times the emitter conductance
budget_row remainder "Q1, VEB" [expr {$r4 * $leg_a * $q1_conductance * [dict get $device_sigma qu measured]}]
budget_row remainder "Q8, VEB" [expr {$r4 * $leg_b * [dict get $device_sigma qe measured] / ($r3 + $q8_resistance)}]

# cascodes, through the gds of the device below
foreach {name main weight} [list mca ma $leg_a mcb mb $leg_b mc4 m4 1.0] {
    lassign [dict get $sizing devices [string toupper $name]] width length
    set share [expr {[set ${main}_gds] / [set ${main}_id] * [threshold_sigma pfet $width $length]}]
    budget_row remainder [string toupper $name] [expr {$vref * $weight * $share}]
}
foreach {name main kind} {MFC1 mf1 pfet MFC2 mf2 pfet MNC1 mnm1 nfet MNC2 mnm2 nfet} {
    lassign [dict get $sizing opamp $name] width length
    budget_row remainder $name \
        [expr {$gain * [set ${main}_gds] / $pair_gm * [threshold_sigma $kind $width $length]}]
}

# one group at a time

set groups {
    pair {eldref_opamp {xmin1 xmin2}}
    fold {eldref_opamp {xmf1 xmf2}}
    nmos_mirror {eldref_opamp {xmnm1 xmnm2}}
    mirror {eldref_mirror {xma xmb xm4}}
    resistors {eldref_res_array *}
}
set titles {
    pair "opamp input pair MIN1, MIN2"
    fold "opamp fold sources MF1, MF2"
    nmos_mirror "opamp NMOS mirror MNM1, MNM2"
    mirror "core mirror legs MA, MB, M4"
    resistors "resistors R2a, R2b, R3, R4"
    remainder "PNPs, cascodes, bias and start-up"
}

proc in_group {group subckt instance} {
    global groups
    if {$group eq "none"} {
        return 0
    }
    if {$group eq "remainder"} {
        foreach name [dict keys $groups] {
            if {[in_group $name $subckt $instance]} {
                return 0
            }
        }
        return 1
    }
    lassign [dict get $groups $group] owner names
    expr {$subckt eq $owner && ($names eq "*" || $instance in $names)}
}

# netlist copy with mismatch in one group only
proc group_netlist {text group} {
    global switched_off
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set subckt ""
    set kept 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt [string tolower $name]
        }
        set model ""
        if {[regexp -nocase {^x} $line]} {
            regexp -nocase {\s(sky130_fd_pr__\S+)} $line -> model
        }
        if {[regexp -nocase {^sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po_0p69|pnp_05v5_w3p40l3p40)$} $model]} {
            if {[regexp -all {\smult=1(?=\s|$)} $line] != 1} {
                error "group $group: the netlist line '$line' holds no single mult=1"
            }
            set instance [string tolower [lindex $line 0]]
            if {[in_group $group $subckt $instance]} {
                incr kept
            } else {
                regsub {\smult=1(?=\s|$)} $line " mult=$switched_off" line
            }
        } elseif {$model ne "" && ![regexp -nocase {^sky130_fd_pr__cap_mim} $model]} {
            error "group $group: the study cannot switch the mismatch of $model"
        }
        lappend result $line
    }
    if {$group ne "none" && $kept == 0} {
        error "group $group matches no device of the netlist"
    }
    join $result \n
}

set text [read_text $netlist]
file mkdir $folder/netlists
foreach group [concat none [dict keys $titles]] {
    write_text $folder/netlists/$group.spice [group_netlist $text $group]
}

# all switched off against nominal
set none_deck [eldref::mismatch::deck [file normalize $folder/netlists/none.spice] 1 $vdd $temperature]
set nominal_deck [eldref::mismatch::deck [file normalize $netlist] 1 $vdd $temperature]
if {[regsub {(\.lib \S+) tt_mm\n} $nominal_deck "\\1 tt\n" nominal_deck] != 1} {
    error "the mismatch deck names no tt_mm library"
}
set logs [eldref::ngspice::run_all $folder/nominal [dict create none $none_deck nominal $nominal_deck]]
set vref_nominal [dict get [eldref::ngspice::figures [dict get $logs nominal] vref_v] vref_v]
set vref_none [dict get [eldref::ngspice::figures [dict get $logs none] vref_v] vref_v]
if {abs($vref_none - $vref_nominal) > 10e-6} {
    error [format "with all mismatch switched off VREF is %.6f V, nominal %.6f V" $vref_none $vref_nominal]
}

set full [eldref::mismatch::samples $folder/runs/full $netlist $seeds $vdd $temperature]
set group_values [dict create]
foreach group [dict keys $titles] {
    dict set group_values $group \
        [eldref::mismatch::samples $folder/runs/$group $folder/netlists/$group.spice $seeds $vdd $temperature]
}

# report

puts "kit mismatch terms, tt_mm at $temperature C"
puts [format "  %-58s %12s %12s" device "kit terms" "$device_count x [llength $device_seeds] devices"]
foreach row $device_rows {
    lassign $row label evaluated measured unit
    puts [format "  %-58s %9.4f %-2s %9.4f %-2s" $label $evaluated $unit $measured $unit]
}
puts "  the budget takes the kit terms for MOS and resistors, and the single devices for the PNPs"
puts ""
puts [format "operating point, tt, %g C, %g V: branch %.3f uA, ZA %.0f ohm, ZB %.0f ohm, offset gain %.3f" \
    $temperature $vdd [expr {$ma_id * 1e6}] $za $zb $gain]
puts [format "  sizing record: ZA %s ohm, ZB %s ohm, offset gain %s" \
    [dict get $sizing loop za_ohm] [dict get $sizing loop zb_ohm] [dict get $sizing loop offset_gain]]
puts [format "  gm/Id: MA %.1f, MB %.1f, M4 %.1f, MIN1 %.1f, MF1 %.1f, MNM1 %.1f per V; gm/gm(pair): MF %.2f, MNM %.2f" \
    [expr {$ma_gm / $ma_id}] [expr {$mb_gm / $mb_id}] [expr {$m4_gm / $m4_id}] [expr {$min1_gm / $min1_id}] \
    [expr {$mf1_gm / $mf1_id}] [expr {$mnm1_gm / $mnm1_id}] [expr {($mf1_gm + $mf2_gm) / 2.0 / $pair_gm}] \
    [expr {($mnm1_gm + $mnm2_gm) / 2.0 / $pair_gm}]]
puts ""
puts [format "%-44s %14s %14s" "sigma of VREF, mV" "coefficients" "group MC"]
set coefficient_terms {}
set group_terms {}
dict for {group title} $titles {
    set rows [dict get $budget $group]
    set sigma [root_sum_square [lmap row $rows {lindex $row 1}]]
    set values [dict get $group_values $group]
    set measured [sample_deviation $values]
    lappend coefficient_terms $sigma
    lappend group_terms $measured
    puts [format "%-44s %14.3f %14.3f" $title [expr {$sigma * 1e3}] [expr {$measured * 1e3}]]
    foreach row $rows {
        lassign $row name value
        puts [format "  %-42s %14.3f" $name [expr {$value * 1e3}]]
    }
}
set coefficient_sigma [root_sum_square $coefficient_terms]
set group_sigma [root_sum_square $group_terms]
puts [format "%-44s %14.3f %14.3f" "root sum of squares" [expr {$coefficient_sigma * 1e3}] [expr {$group_sigma * 1e3}]]
puts [format "%-44s %14.2f %14.2f" "3 sigma" [expr {3e3 * $coefficient_sigma}] [expr {3e3 * $group_sigma}]]
puts ""

# Every seed draws the same numbers in each run, so the group deviations of one seed add up
# to the full one where the circuit is linear.
set residuals {}
foreach seed $seeds value $full index [lsearch -all $seeds *] {
    set sum 0.0
    dict for {group values} $group_values {
        set sum [expr {$sum + [lindex $values $index] - $vref_nominal}]
    }
    lappend residuals [expr {$value - $vref_nominal - $sum}]
}
set full_three [eldref::mismatch::spread $full]
lassign [eldref::mismatch::judge $seeds $full] pass lines
puts "Monte Carlo, every device, seeds [lindex $seeds 0] to [lindex $seeds end], VREF nominal [format %.5f $vref_nominal] V"
puts [join $lines \n]
set outside [llength [lsearch -all -glob $lines {sample *}]]
if {$outside == 0} {
    puts "no sample lies outside [lindex $eldref::mismatch::window 0] V to [lindex $eldref::mismatch::window 1] V"
}
puts [format "sum of group deviations against the full deviation, seed by seed: rms residual %.3f mV" \
    [expr {1e3 * sqrt([tcl::mathop::+ {*}[lmap value $residuals {expr {$value ** 2}}]] / [llength $residuals])}]]
puts [format "3 sigma: coefficients %.2f mV, Monte Carlo %.2f mV, ratio %.2f" \
    [expr {3e3 * $coefficient_sigma}] [expr {1e3 * $full_three}] [expr {3.0 * $coefficient_sigma / $full_three}]]
if {abs(3.0 * $coefficient_sigma / $full_three - 1.0) > 0.3} {
    puts "the two differ by more than 30%"
}
