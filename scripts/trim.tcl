# ----------------------------------------------------------------------------
# trim.tcl    Trim code choice from a code sweep
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval shim::trim {
    variable codes        32
    variable current_low  5e-6
    variable current_high 15e-6
    variable current_max  1e-3
    variable running_low  1e-6
    variable running_high 50e-6
    variable tie_pct      1e-6
    variable flat_pct     1
    variable step_low     0.5
    variable step_high    10
    variable settle_pct   0.2
    variable failing_pct  100
    variable number       {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    namespace export pick pick_file read_sweep write_sweep unsettled judge
}

# ============================================================================
# Sweep checks
# ============================================================================

proc shim::trim::check_row {code current where} {
    variable codes
    variable number
    variable current_max
    if {![regexp {^[0-9]+$} $code]} {
        error "$where: code '$code' is not a whole number"
    }
    scan $code %d code
    if {$code >= $codes} {
        error "$where: code $code is outside 0 to [expr {$codes - 1}]"
    }
    if {![regexp -- $number $current]} {
        error "$where: current '$current' is not a number"
    }
    if {$current <= 0} {
        error "$where: current $current is not positive"
    }

    # No reference of this kind carries 1 mA. A larger value is a line cut
    # short before its exponent, such as 1.3199999 for 1.3199999e-05.
    if {$current > $current_max} {
        error "$where: current $current A is garbled, no bias reference of this kind carries more than $current_max A"
    }
    return [list $code [expr {double($current)}]]
}

proc shim::trim::check_sweep {sweep} {
    variable codes
    if {[llength $sweep] == 0} {
        error "empty sweep"
    }

    set seen [dict create]
    set rows {}
    set index 0
    foreach row $sweep {
        incr index
        if {[llength $row] != 2} {
            error "sweep row $index: expected code and current, got '$row'"
        }
        lassign [check_row {*}$row "sweep row $index"] code current
        if {[dict exists $seen $code]} {
            error "sweep row $index: code $code repeated"
        }
        dict set seen $code $current
        lappend rows [list $code $current]
    }

    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $seen $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "sweep lacks code [join $missing {, }]"
    }
    return [lsort -integer -index 0 $rows]
}

# Every code of a part that runs lies inside the benches' running window, so
# a dead or runaway code means a part that cannot be trimmed.
proc shim::trim::check_running {rows} {
    variable running_low
    variable running_high
    foreach row $rows {
        lassign $row code current
        if {$current < $running_low || $current > $running_high} {
            throw {SHIM TRIM SWEEP} [format "code %d at %.4g uA is outside the running window, %.4g uA to %.4g uA" \
                $code [expr {$current * 1e6}] [expr {$running_low * 1e6}] [expr {$running_high * 1e6}]]
        }
    }
}

# A higher code shorts more of RS, so the current must rise at every step.
proc shim::trim::check_rising {rows} {
    set previous {}
    foreach row $rows {
        lassign $row code current
        if {$previous ne "" && $current <= [lindex $previous 1]} {
            throw {SHIM TRIM SWEEP} [format "the sweep does not rise from code %d at %.4g uA to code %d at %.4g uA" \
                [lindex $previous 0] [expr {[lindex $previous 1] * 1e6}] $code [expr {$current * 1e6}]]
        }
        set previous $row
    }
}

# Each code removes at least one RS unit, and the drawn array steps by 1.8 %
# to 5.4 % (trim_step rows, extracted), so a step far outside that is a stuck
# bit, a spike or a misread code.
proc shim::trim::check_steps {rows} {
    variable step_low
    variable step_high
    set previous {}
    foreach row $rows {
        lassign $row code current
        if {$previous ne ""} {
            set step [expr {($current / [lindex $previous 1] - 1) * 100}]
            if {$step < $step_low || $step > $step_high} {
                throw {SHIM TRIM SWEEP} [format "the step from code %d at %.4g uA to code %d at %.4g uA is %.3g %%, outside %.3g %% to %.3g %%" \
                    [lindex $previous 0] [expr {[lindex $previous 1] * 1e6}] $code [expr {$current * 1e6}] \
                    $step $step_low $step_high]
            }
        }
        set previous $row
    }
}

# A chosen code lies within half a step of the target, ties within tie_pct
# allowed, and the target lies between its neighbours. Both hold for any sweep that passed the checks
# above, so these guard them.
proc shim::trim::check_pick {rows best target} {
    variable tie_pct
    set last    [expr {[llength $rows] - 1}]
    set current [lindex $rows $best 1]
    set below   [lindex $rows [expr {max($best - 1, 0)}] 1]
    set above   [lindex $rows [expr {min($best + 1, $last)}] 1]
    if {$target < $below || $target > $above} {
        throw {SHIM TRIM SWEEP} [format "code %d does not bracket %.4g uA between its neighbours, %.4g uA and %.4g uA" \
            $best [expr {$target * 1e6}] [expr {$below * 1e6}] [expr {$above * 1e6}]]
    }
    set step [expr {max($current - $below, $above - $current)}]
    if {abs($current - $target) > $step / 2.0 + $tie_pct / 100.0 * $target} {
        throw {SHIM TRIM SWEEP} [format "code %d at %.4g uA lies %.3g %% from %.4g uA, more than half its larger step of %.4g uA" \
            $best [expr {$current * 1e6}] [expr {abs($current - $target) / $target * 100}] \
            [expr {$target * 1e6}] [expr {$step * 1e6}]]
    }
}

# ============================================================================
# Code choice
# ============================================================================

proc shim::trim::pick {sweep {target 10e-6}} {
    variable number
    variable flat_pct
    variable tie_pct
    if {![regexp -- $number $target] || $target <= 0} {
        error "target '$target' is not a positive number"
    }

    set rows     [check_sweep $sweep]
    set currents [lmap row $rows {lindex $row 1}]
    set lowest   [tcl::mathfunc::min {*}$currents]
    set highest  [tcl::mathfunc::max {*}$currents]
    set span     [format "the sweep runs from %.4g uA to %.4g uA" \
        [expr {$lowest * 1e6}] [expr {$highest * 1e6}]]

    # A trim bus that never reaches the core leaves every code alike.
    if {$highest - $lowest < $flat_pct / 100.0 * $highest} {
        throw {SHIM TRIM RANGE} "the sweep does not change with code, $span"
    }

    # The nearest end code would be returned without a word otherwise.
    if {$target < $lowest || $target > $highest} {
        throw {SHIM TRIM RANGE} [format "out of trim range: %.4g uA lies outside the sweep, %s" \
            [expr {$target * 1e6}] $span]
    }

    check_running $rows
    check_rising $rows
    check_steps $rows

    # Offsets within tie_pct of the target count as equal, so that a tie
    # decided by rounding still goes to the lower code.
    set tie      [expr {$tie_pct / 100.0 * $target}]
    set best     {}
    set distance {}
    foreach row $rows {
        lassign $row code current
        set offset [expr {abs($current - $target)}]
        if {$best eq "" || $offset < $distance - $tie} {
            set best     $code
            set distance $offset
        }
    }

    check_pick $rows $best $target
    return $best
}

# ============================================================================
# Sweep files
# ============================================================================

proc shim::trim::read_sweep {path} {
    if {![file exists $path]} {
        error "sweep file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$lineno: expected 'code current', got '$line'"
        }
        lappend rows [check_row {*}$fields "$path:$lineno"]
    }
    if {[llength $rows] == 0} {
        error "empty sweep in $path"
    }
    return $rows
}

proc shim::trim::pick_file {path {target 10e-6}} {
    set rows [read_sweep $path]
    try {
        return [pick $rows $target]
    } on error {message options} {
        return -code error -errorcode [dict get $options -errorcode] "$path: $message"
    }
}

proc shim::trim::write_sweep {path sweep {header {}}} {
    set rows [check_sweep $sweep]
    set channel [open $path w]
    foreach line [split $header \n] {
        if {$line ne ""} {
            puts $channel "# $line"
        }
    }
    puts $channel [format "# %-4s  %s" code "current (A)"]
    foreach row $rows {
        puts $channel [format "%-6d  %.6e" {*}$row]
    }
    close $channel
}

# ============================================================================
# Settling and trimmed error
# ============================================================================

# Codes whose current moved by more than pct percent between two averaging
# windows, given as two sweeps of the same codes
proc shim::trim::unsettled {sweep earlier {pct {}}} {
    variable settle_pct
    if {$pct eq ""} {
        set pct $settle_pct
    }
    set late  [check_sweep $sweep]
    set early [check_sweep $earlier]
    set codes {}
    foreach row $late previous $early {
        lassign $row code current
        if {abs($current - [lindex $previous 1]) > $pct / 100.0 * $current} {
            lappend codes $code
        }
    }
    return $codes
}

# Each output is a pair of its mean current and its peak-to-peak movement
# over the settling window. The result holds the worst error from the target
# in percent, or the failing value with the reasons when an output is out of
# its window or still moving. Reasons name each output from the given names,
# or IOUT1, IOUT2 and so on.
proc shim::trim::judge {outputs {target 10e-6} {names {}}} {
    variable number
    variable current_low
    variable current_high
    variable settle_pct
    variable failing_pct

    if {[llength $outputs] == 0} {
        error "no outputs to judge"
    }
    if {![regexp -- $number $target] || $target <= 0} {
        error "target '$target' is not a positive number"
    }

    set worst   0.0
    set reasons {}
    set index   0
    foreach output $outputs {
        incr index
        set name [expr {$index <= [llength $names] ? [lindex $names $index-1] : "IOUT$index"}]
        if {[llength $output] != 2} {
            error "output $index: expected current and movement, got '$output'"
        }
        lassign $output current swing
        foreach value [list $current $swing] {
            if {![regexp -- $number $value]} {
                error "output $index: '$value' is not a number"
            }
        }
        if {$current < $current_low || $current > $current_high} {
            lappend reasons [format "%s at %.4g uA is outside %.4g uA to %.4g uA" \
                $name [expr {$current * 1e6}] [expr {$current_low * 1e6}] [expr {$current_high * 1e6}]]
            continue
        }
        if {abs($swing) > $settle_pct / 100.0 * $current} {
            lappend reasons [format "%s still moves by %.3f %%" \
                $name [expr {abs($swing) / $current * 100}]]
            continue
        }
        set worst [expr {max($worst, abs($current - $target) / $target * 100)}]
    }

    if {[llength $reasons]} {
        return [dict create error_pct $failing_pct reasons $reasons]
    }
    return [dict create error_pct $worst reasons {}]
}

package provide shim::trim 1.0
