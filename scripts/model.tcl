# ----------------------------------------------------------------------------
# model.tcl    Parameter fit and comparison of the behavioural model
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval shim::model {
    variable k_ratio      8
    variable units_fixed  25
    variable codes        32
    variable tnom         27.0
    variable vdd_nom      1.8
    variable boltzmann    1.380649e-23
    variable charge       1.602176634e-19
    variable kelvin       273.15
    variable current_max  1e-3
    variable iterations   200
    variable fit_steps    100
    variable number       {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # shape of the supply floor and of the output knee, as in the model
    variable floor_tail   6.0
    variable floor_corner 11.0
    variable i_knee       10e-6
    variable ramp_lowest  0.02
    variable ramp_highest 0.985
    variable knee_highest 0.999

    # card keys that every fitted card holds
    variable required_keys {r_unit tc1_unit tc2_unit i_spec tc1_spec tc2_spec line lambda
        supply_ratio v_floor tc1_v_floor tc2_v_floor r_floor tc1_r_floor tc2_r_floor
        v_ramp tc1_v_ramp tc2_v_ramp r_ramp tc1_r_ramp tc2_r_ramp
        v_knee tc1_v_knee tc2_v_knee knee_exp tc1_knee_exp tc2_knee_exp
        knee_sharp tc1_knee_sharp tc2_knee_sharp gain1 gain2 gain3 gain4
        gain_snk1 gain_snk2 gain_snk3 gain_snk4 lambda_snk
        v_knee_snk tc1_v_knee_snk tc2_v_knee_snk knee_exp_snk tc1_knee_exp_snk tc2_knee_exp_snk
        knee_sharp_snk tc1_knee_sharp_snk tc2_knee_sharp_snk}

    namespace export unit_count core_current fit_core temperature_law \
        line_slope output_slope worst card read_card floor_fraction ramp_position \
        floor_value floor_fit knee_position knee_value knee_fit knee_power
}

# ============================================================================
# Input checks
# ============================================================================

proc shim::model::real {value what} {
    variable number
    if {![regexp -- $number $value]} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# No reference of this kind carries 1 mA, so a larger value is a line cut
# short before its exponent.
proc shim::model::current {value what} {
    variable current_max
    set value [real $value $what]
    if {$value <= 0} {
        error "$what $value is not a positive current"
    }
    if {$value > $current_max} {
        error "$what $value A is garbled, no bias reference of this kind carries more than $current_max A"
    }
    return $value
}

proc shim::model::code {value} {
    variable codes
    if {![regexp {^[0-9]+$} $value]} {
        error "code '$value' is not a whole number"
    }
    scan $value %d value
    if {$value >= $codes} {
        error "code $value is outside 0 to [expr {$codes - 1}]"
    }
    return $value
}

# ============================================================================
# Core current law
# ============================================================================

# Units of RS in series at a code. A high bit shorts its segment of 2^bit
# units, so code 0 has all 56 and code 31 only the 25 fixed ones.
proc shim::model::unit_count {value} {
    variable units_fixed
    set value [code $value]
    set count $units_fixed
    for {set bit 0} {$bit < 5} {incr bit} {
        if {!(($value >> $bit) & 1)} {
            incr count [expr {1 << $bit}]
        }
    }
    return $count
}

proc shim::model::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($temp + $kelvin) / $charge}]
}

# Inverse of the EKV interpolation IC = ln^2(1 + exp(v/2)), in units of UT,
# written as 2 ln(exp(x) - 1) = 2 (x + ln(1 - exp(-x))) so that a deep strong
# inversion level does not overflow.
proc shim::model::gate_drive {ic} {
    set root [expr {sqrt($ic)}]
    return [expr {2.0 * ($root + log(1.0 - exp(-$root)))}]
}

# The drop across RS is UT times the difference of the gate drives of MN1
# at inversion level IC and of the K times wider MN2 at IC/K. The current is
# found by bisection on a log scale, with a fixed count of halvings.
proc shim::model::core_current {resistance i_spec temp} {
    variable k_ratio
    variable iterations
    set resistance [real $resistance resistance]
    set i_spec     [real $i_spec "specific current"]
    if {$resistance <= 0 || $i_spec <= 0} {
        error "resistance $resistance and specific current $i_spec must be positive"
    }
    set ut [thermal_voltage [real $temp temperature]]

    set low  1e-12
    set high 1e-1
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set ic     [expr {$middle / $i_spec}]
        set drive  [expr {[gate_drive $ic] - [gate_drive [expr {$ic / $k_ratio}]]}]
        if {$middle * $resistance - $ut * $drive > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$high / $low - 1 > 1e-9} {
        error "core current did not converge between $low A and $high A"
    }
    return [expr {sqrt($low * $high)}]
}

proc shim::model::predict {r_unit i_spec temp code} {
    core_current [expr {$r_unit * [unit_count $code]}] $i_spec $temp
}

# ============================================================================
# Fits
# ============================================================================

# Unit resistance and specific current at one temperature from currents at
# two or more codes, by Gauss-Newton on the logarithms. Currents that no
# unit resistance and specific current can give, such as a ratio between
# codes 31 and 0 beyond the weak- and strong-inversion ends of the law, fail
# with the error code SHIM MODEL FIT.
proc shim::model::fit_core {points temp} {
    variable fit_steps
    set rows  {}
    set seen  [dict create]
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            error "fit point $index: expected code and current, got '$point'"
        }
        set value [code [lindex $point 0]]
        if {[dict exists $seen $value]} {
            error "fit point $index: code $value repeated"
        }
        dict set seen $value 1
        lappend rows [list $value [current [lindex $point 1] "fit point $index current"]]
    }
    if {[llength $rows] < 2} {
        error "the core fit needs currents at two codes or more, got [llength $rows]"
    }
    set temp [real $temp temperature]

    # Start from the weak-inversion law I = UT ln(K) / R at the first code.
    lassign [lindex $rows 0] first_code first_current
    set ut [thermal_voltage $temp]
    set x0 [expr {log($ut * log($shim::model::k_ratio) / ($first_current * [unit_count $first_code]))}]
    set x1 [expr {log($first_current)}]

    for {set step 0} {$step < $fit_steps} {incr step} {
        set a11 0.0
        set a12 0.0
        set a22 0.0
        set b1  0.0
        set b2  0.0
        foreach row $rows {
            lassign $row value measured
            set base [expr {log([predict [expr {exp($x0)}] [expr {exp($x1)}] $temp $value] / $measured)}]
            set d0 [expr {(log([predict [expr {exp($x0 + 1e-6)}] [expr {exp($x1)}] $temp $value] / $measured) - $base) / 1e-6}]
            set d1 [expr {(log([predict [expr {exp($x0)}] [expr {exp($x1 + 1e-6)}] $temp $value] / $measured) - $base) / 1e-6}]
            set a11 [expr {$a11 + $d0 * $d0}]
            set a12 [expr {$a12 + $d0 * $d1}]
            set a22 [expr {$a22 + $d1 * $d1}]
            set b1  [expr {$b1 - $d0 * $base}]
            set b2  [expr {$b2 - $d1 * $base}]
        }
        set det [expr {$a11 * $a22 - $a12 * $a12}]
        if {abs($det) < 1e-30} {
            return -code error -errorcode {SHIM MODEL FIT} "the core fit is singular at these codes"
        }
        set dx0 [expr {($a22 * $b1 - $a12 * $b2) / $det}]
        set dx1 [expr {($a11 * $b2 - $a12 * $b1) / $det}]

        # A step is limited to a factor of e, which keeps the specific
        # current from jumping across the inversion levels.
        set scale [expr {max(1.0, abs($dx0), abs($dx1))}]
        set x0 [expr {$x0 + $dx0 / $scale}]
        set x1 [expr {$x1 + $dx1 / $scale}]
        if {max(abs($dx0), abs($dx1)) < 1e-10} {
            return [list [expr {exp($x0)}] [expr {exp($x1)}]]
        }
    }
    return -code error -errorcode {SHIM MODEL FIT} \
        "the core fit did not converge in $fit_steps steps, so these currents follow no law of the drawn RS"
}

# Value v(T) = v0 (1 + tc1 dT + tc2 dT^2) through three temperatures, one of
# them tnom. Returns v0, tc1 and tc2.
proc shim::model::temperature_law {points} {
    variable tnom
    if {[llength $points] != 3} {
        error "the temperature law needs three temperatures, got [llength $points]"
    }
    set temps {}
    set values {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "temperature point: expected temperature and value, got '$point'"
        }
        lappend temps  [expr {[real [lindex $point 0] temperature] - $tnom}]
        lappend values [real [lindex $point 1] value]
    }
    if {[llength [lsort -unique -real $temps]] != 3} {
        error "the temperature law needs three different temperatures"
    }
    set at_nominal [lsearch -exact -real $temps 0.0]
    if {$at_nominal < 0} {
        error "no temperature point at $tnom C"
    }
    set v0 [lindex $values $at_nominal]
    if {$v0 == 0} {
        error "the value at $tnom C is zero"
    }

    # v/v0 - 1 = tc1 dT + tc2 dT^2 at the two other temperatures
    set others {}
    foreach dt $temps value $values {
        if {$dt != 0} {
            lappend others [list $dt [expr {$value / $v0 - 1}]]
        }
    }
    lassign [lindex $others 0] t1 y1
    lassign [lindex $others 1] t2 y2
    set det [expr {$t1 * $t2 * $t2 - $t2 * $t1 * $t1}]
    set tc1 [expr {($y1 * $t2 * $t2 - $y2 * $t1 * $t1) / $det}]
    set tc2 [expr {($t1 * $y2 - $t2 * $y1) / $det}]
    return [list $v0 $tc1 $tc2]
}

# Relative change per supply volt, I(V) = I0 (1 + slope (V - vdd_nom)), by
# least squares over two or more supplies.
proc shim::model::line_slope {points} {
    variable vdd_nom
    if {[llength $points] < 2} {
        error "the line slope needs two supplies or more, got [llength $points]"
    }
    set n   0
    set sx  0.0
    set sy  0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "supply point: expected supply and current, got '$point'"
        }
        set x [expr {[real [lindex $point 0] supply] - $vdd_nom}]
        set y [current [lindex $point 1] "supply point current"]
        incr n
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {abs($det) < 1e-12} {
        error "the line slope needs two different supplies"
    }
    set gain      [expr {($n * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $gain * $sx) / $n}]
    return [expr {$gain / $intercept}]
}

# Relative output change per volt of output voltage below the reference
# point, from currents at the two ends of the compliance window.
proc shim::model::output_slope {low_vout low high_vout high middle_vout middle} {
    set low_vout    [real $low_vout "output voltage"]
    set high_vout   [real $high_vout "output voltage"]
    set middle_vout [real $middle_vout "output voltage"]
    set low    [current $low "current at the low end"]
    set high   [current $high "current at the high end"]
    set middle [current $middle "current at the reference point"]
    if {$high_vout <= $low_vout} {
        error "output voltages $low_vout V and $high_vout V are not rising"
    }
    return [expr {($low - $high) / ($middle * ($high_vout - $low_vout))}]
}

# ============================================================================
# Supply floor
# ============================================================================

# Output at one supply over its flat value, which is the current at vdd_nom
# carried along the line slope as exp(line (V - vdd_nom)).
proc shim::model::floor_fraction {supply current flat line} {
    variable vdd_nom
    set supply  [real $supply supply]
    set current [current $current "current at $supply V"]
    set flat    [current $flat "flat current"]
    set line    [real $line "line slope"]
    return [expr {$current / ($flat * exp($line * ($supply - $vdd_nom)))}]
}

# Fraction of full current that the model's floor leaves at a supply, for
# a core current and the four floor parameters at one temperature
proc shim::model::floor_value {supply current v_floor r_floor v_ramp r_ramp} {
    variable floor_tail
    variable floor_corner
    set start [expr {$v_floor + $r_floor * $current}]
    set span  [expr {$v_ramp + $r_ramp * $current}]
    if {$span <= 0} {
        error "floor span $span V is not positive"
    }
    set x [expr {$floor_tail * ($supply - $start) / $span}]
    set ramp [expr {(max($x, 0) + log(1 + exp(-abs($x)))) / $floor_tail + 1e-12}]
    return [expr {pow(1 + pow($ramp, -$floor_corner), -1.0 / $floor_corner)}]
}

# Position x on the floor ramp at which the model gives the fraction f of
# full current. The model's fraction is smin(1, r), r = ln(1 + exp(k x)) / k,
# with smin(1, r) = (1 + r^-m)^(-1/m), and both steps invert in closed form.
# A fraction near 1 sits on the flat top, where x is lost in the rounding,
# so it is refused as a fit.
proc shim::model::ramp_position {fraction} {
    variable floor_tail
    variable floor_corner
    variable ramp_lowest
    variable ramp_highest
    set fraction [real $fraction "floor fraction"]
    if {$fraction < $ramp_lowest || $fraction > $ramp_highest} {
        return -code error -errorcode {SHIM MODEL FIT} [format \
            "floor fraction %.4f is off the ramp (%.3f to %.3f), so the window's supply does not place it" \
            $fraction $ramp_lowest $ramp_highest]
    }
    set ramp [expr {pow(pow($fraction, -$floor_corner) - 1, -1.0 / $floor_corner)}]
    return [expr {$ramp + log(1 - exp(-$floor_tail * $ramp)) / $floor_tail}]
}

# The ramp starts at v_floor + r_floor I and spans v_ramp + r_ramp I. Each
# of two codes gives its own start and span from two supplies, and the two
# codes give the four parameters. Points are code, flat current, supply and
# fraction; the codes stand for their currents only.
proc shim::model::floor_fit {points} {
    set by_code [dict create]
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 4} {
            error "floor point $index: expected code, flat current, supply and fraction, got '$point'"
        }
        lassign $point value flat supply fraction
        set value  [code $value]
        set flat   [current $flat "floor point $index flat current"]
        set supply [real $supply "floor point $index supply"]
        dict lappend by_code $value [list $flat $supply [ramp_position $fraction]]
    }
    if {[dict size $by_code] != 2} {
        error "the floor fit needs two codes, got [dict size $by_code]"
    }

    set lines {}
    dict for {value rows} $by_code {
        if {[llength $rows] != 2} {
            error "the floor fit needs two supplies at code $value, got [llength $rows]"
        }
        lassign $rows first second
        lassign $first  flat supply1 x1
        lassign $second flat2 supply2 x2
        if {$flat != $flat2} {
            error "code $value has two flat currents, $flat A and $flat2 A"
        }
        if {$supply1 == $supply2} {
            error "code $value has both floor points at $supply1 V"
        }
        set span [expr {($supply2 - $supply1) / ($x2 - $x1)}]
        if {$span <= 0} {
            return -code error -errorcode {SHIM MODEL FIT} \
                "at code $value the current does not rise with supply between $supply1 V and $supply2 V"
        }
        lappend lines [list $flat [expr {$supply1 - $x1 * $span}] $span]
    }
    lassign $lines low high
    lassign $low  current_a start_a span_a
    lassign $high current_b start_b span_b
    if {$current_a == $current_b} {
        error "the two codes of the floor fit carry the same current"
    }
    set r_floor [expr {($start_b - $start_a) / ($current_b - $current_a)}]
    set r_ramp  [expr {($span_b - $span_a) / ($current_b - $current_a)}]
    return [list [expr {$start_a - $r_floor * $current_a}] $r_floor \
                 [expr {$span_a - $r_ramp * $current_a}] $r_ramp]
}

# ============================================================================
# Output knee
# ============================================================================

# The knee gives x / (1 + x^n)^(1/n) of the flat current at x = headroom /
# scale, so a ratio r below 1 sits at x = r / (1 - r^n)^(1/n).
proc shim::model::knee_position {ratio sharp} {
    variable knee_highest
    set ratio [real $ratio "knee ratio"]
    set sharp [real $sharp "knee sharpness"]
    if {$sharp <= 0} {
        error "knee sharpness $sharp is not positive"
    }
    if {$ratio <= 0 || $ratio >= $knee_highest} {
        return -code error -errorcode {SHIM MODEL FIT} [format \
            "knee ratio %.5f is outside 0 to %.3f, so it places no knee" $ratio $knee_highest]
    }
    return [expr {$ratio / pow(1 - pow($ratio, $sharp), 1.0 / $sharp)}]
}

proc shim::model::knee_value {headroom scale sharp} {
    set x [expr {[real $headroom headroom] / [real $scale "knee scale"]}]
    return [expr {$x / pow(1 + pow($x, $sharp), 1.0 / $sharp)}]
}

# Scale and sharpness from points of headroom and ratio to the flat
# current. Without a sharpness, exactly two headrooms give both, by
# bisection on the sharpness so that both points give one scale. With a
# sharpness, the scale is the geometric mean of the points' own scales.
proc shim::model::knee_fit {points {sharp {}}} {
    variable iterations
    set rows {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            error "knee point $index: expected headroom and ratio, got '$point'"
        }
        set headroom [real [lindex $point 0] "knee point $index headroom"]
        if {$headroom <= 0} {
            error "knee point $index: headroom $headroom V is not positive"
        }
        lappend rows [list $headroom [real [lindex $point 1] "knee point $index ratio"]]
    }
    if {[llength $rows] == 0} {
        error "no knee points"
    }
    set rows [lsort -real -index 0 $rows]

    if {$sharp ne ""} {
        set sharp [real $sharp "knee sharpness"]
        set sum 0.0
        foreach row $rows {
            lassign $row headroom ratio
            set sum [expr {$sum + log($headroom / [knee_position $ratio $sharp])}]
        }
        return [list [expr {exp($sum / [llength $rows])}] $sharp]
    }
    if {[llength $rows] != 2} {
        error "the knee fit needs two headrooms to find its sharpness, got [llength $rows]"
    }
    lassign $rows near far
    lassign $near h1 r1
    lassign $far  h2 r2
    if {$h1 == $h2} {
        error "both knee points are at $h1 V of headroom"
    }
    if {$r2 <= $r1} {
        return -code error -errorcode {SHIM MODEL FIT} \
            "the output does not rise with headroom from $h1 V to $h2 V"
    }

    # mismatch of the two points' scales, bisected on a log scale
    set mismatch {{n h1 r1 h2 r2} {
        expr {log($h1 / [shim::model::knee_position $r1 $n]) - log($h2 / [shim::model::knee_position $r2 $n])}
    }}
    set low  0.3
    set high 30.0
    set at_low  [apply $mismatch $low $h1 $r1 $h2 $r2]
    set at_high [apply $mismatch $high $h1 $r1 $h2 $r2]
    if {$at_low * $at_high > 0} {
        return -code error -errorcode {SHIM MODEL FIT} [format \
            "no knee sharpness from %.1f to %.1f passes %.5f at %g V and %.5f at %g V" \
            $low $high $r1 $h1 $r2 $h2]
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value  [apply $mismatch $middle $h1 $r1 $h2 $r2]
        if {($value > 0) == ($at_low > 0)} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    set sharp [expr {sqrt($low * $high)}]
    return [list [expr {$h1 / [knee_position $r1 $sharp]}] $sharp]
}

# Knee scale against current, v_knee (I / i_knee)^knee_exp, from the scales
# at two currents. Returns v_knee and knee_exp.
proc shim::model::knee_power {current_a scale_a current_b scale_b} {
    variable i_knee
    set current_a [current $current_a "knee current"]
    set current_b [current $current_b "knee current"]
    set scale_a   [real $scale_a "knee scale"]
    set scale_b   [real $scale_b "knee scale"]
    if {$scale_a <= 0 || $scale_b <= 0} {
        error "knee scales $scale_a V and $scale_b V must be positive"
    }
    if {$current_a == $current_b} {
        error "the two knee scales are at the same current"
    }
    set exponent [expr {log($scale_b / $scale_a) / log($current_b / $current_a)}]
    return [list [expr {$scale_a * pow($i_knee / $current_a, $exponent)}] $exponent]
}

# ============================================================================
# Comparison
# ============================================================================

# Worst relative difference of model over transistors, in percent, with its
# label. Rows are label, model current and transistor current.
proc shim::model::worst {rows} {
    if {[llength $rows] == 0} {
        error "no points to compare"
    }
    set worst -1.0
    set where {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != 3} {
            error "comparison row $index: expected label, model and transistor current, got '$row'"
        }
        lassign $row label model transistor
        set model      [current $model "comparison row $index model"]
        set transistor [current $transistor "comparison row $index transistor"]
        set error_pct  [expr {100.0 * abs($model / $transistor - 1)}]
        if {$error_pct > $worst} {
            set worst $error_pct
            set where $label
        }
    }
    return [list $worst $where]
}

# ============================================================================
# Model card
# ============================================================================

proc shim::model::card {name parameters} {
    set fields {}
    foreach key [lsort [dict keys $parameters]] {
        lappend fields [format "+ %-18s = %.8g" $key [dict get $parameters $key]]
    }
    return ".model $name shim_bias\n[join $fields \n]"
}

# Reads a card written by card, with every fitted parameter present.
proc shim::model::read_card {path} {
    variable number
    if {![file exists $path]} {
        error "model card not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters [dict create]
    set name {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.model\s+(\S+)\s+shim_bias$} $line -> card_name]} {
            if {$name ne ""} {
                error "$path:$lineno: a second .model line"
            }
            set name $card_name
            continue
        }
        if {![regexp {^\+\s*([a-z0-9_]+)\s*=\s*(\S+)$} $line -> key value]} {
            error "$path:$lineno: expected '+ name = value', got '$line'"
        }
        if {$name eq ""} {
            error "$path:$lineno: parameter before the .model line"
        }
        if {![regexp -- $number $value]} {
            error "$path:$lineno: parameter $key '$value' is not a number"
        }
        if {[dict exists $parameters $key]} {
            error "$path:$lineno: parameter $key repeated"
        }
        dict set parameters $key [expr {double($value)}]
    }
    if {$name eq ""} {
        error "$path: no .model line"
    }
    foreach key $shim::model::required_keys {
        if {![dict exists $parameters $key]} {
            error "$path: no $key"
        }
    }
    dict set parameters name $name
    return $parameters
}
