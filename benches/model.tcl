# ----------------------------------------------------------------------------
# model.tcl    Model fit at corner and comparison over supply
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]
namespace import shim::ngspice::require_env shim::ngspice::read_text shim::ngspice::analysis_temp
source [file join $root scripts model.tcl]

# ============================================================================
# Bench settings
# ============================================================================

set fit_temps     {-40 27 105}
set fit_codes     {0 31}
set line_code     16
set line_supplies {1.62 1.8 1.98}
set knee_headroom 0.1
set compliance_low      0.2
set compliance_headroom 0.6
set compare_codes {4 7 8 10 15 16 21 27}
set compare_vdds  {1.62 1.71 1.8 1.89 1.98}
set ramp_end      6e-6
set first_window  30e-6
set code_window   10e-6
set step_window   6e-6
set knee_window   16e-6
set average       2e-6
set edge          100e-9
set step          20n
set settle_pct    0.1
set current_low   1e-6
set current_high  50e-6
set failing_pct   100
set leaf_cells    {shim_startup shim_core shim_cascode shim_outbank}
set va_source     [file join $root model shim_bias.va]

# ============================================================================
# Helpers
# ============================================================================

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc seconds {value} {
    format %.6g $value
}

proc fail_figure {reason} {
    puts "error_pct = $::failing_pct"
    puts stderr "model: no agreement figure, $reason"
    exit 0
}

# A window holds one code, supply and output 1 voltage, and may give its own
# length. Each bit pin and the supply step at the window's start with short
# edges, and output 1 follows the supply ramp to its first level.
proc stimulus {windows} {
    global ramp_end first_window code_window step_window edge
    set starts {}
    set ends   {}
    set time   $ramp_end
    set last   {}
    foreach window $windows {
        lassign $window label code vdd vout length
        if {$length eq ""} {
            if {[llength $starts] == 0} {
                set length $first_window
            } elseif {$code != [lindex $last 1]} {
                set length $code_window
            } else {
                set length $step_window
            }
        }
        lappend starts $time
        set time [expr {$time + $length}]
        lappend ends $time
        set last $window
    }

    set supply [list 0 0 1e-6 0 $ramp_end [lindex $windows 0 2]]
    set output [list 0 0 1e-6 0 $ramp_end [lindex $windows 0 3]]
    for {set bit 0} {$bit < 5} {incr bit} {
        set bits($bit) [list 0 [expr {([lindex $windows 0 1] >> $bit) & 1}]]
    }
    foreach window [lrange $windows 1 end] start [lrange $starts 1 end] previous [lrange $windows 0 end-1] {
        lassign $window label code vdd vout
        set rise [expr {$start + $edge}]
        lappend supply $start [lindex $previous 2] $rise $vdd
        lappend output $start [lindex $previous 3] $rise $vout
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend bits($bit) $start [expr {([lindex $previous 1] >> $bit) & 1}] \
                $rise [expr {($code >> $bit) & 1}]
        }
    }

    set pwl {{points} {join [lmap value $points {seconds $value}] " "}}
    set lines [list "vsup vramp 0 pwl([apply $pwl $supply])" \
                    "vout1 vset1 0 pwl([apply $pwl $output])"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vbit$bit bit$bit 0 pwl([apply $pwl $bits($bit)])"
        lappend lines "btrim$bit tbus$bit 0 v = v(vramp) * v(bit$bit)"
        lappend lines "rtrim$bit tbus$bit trim$bit 1k"
    }
    return [list [join $lines \n] $ends]
}

# Late and early averages of every output and of the supply in each window
proc window_measures {ends meters} {
    global average
    set lines  {}
    set wanted {}
    set index 0
    foreach end $ends {
        foreach meter $meters {
            foreach {part from to} [list late [expr {$end - $average}] $end \
                                         early [expr {$end - 2 * $average}] [expr {$end - $average}]] {
                set name ${part}_${meter}_$index
                lappend lines "meas tran m$name avg i($meter) from=[seconds $from] to=[seconds $to]"
                lappend lines "echo \"$name = \$&m$name\""
                lappend wanted $name
            }
        }
        incr index
    }
    return [list [join $lines \n] $wanted]
}

proc deck {title includes stimulus dut outputs meters stop control {temp {}}} {
    global step
    set lines [list $title $includes "" "* supply, enable and trim bus" $stimulus \
        "rsup vramp vdd 1" "ren vramp en 1k" "" "* reference and outputs" $dut $outputs "" \
        ".save [join [lmap meter $meters {format i(%s) $meter}]]" ".options method=gear" ".control"]
    if {$temp ne ""} {
        lappend lines "option temp = $temp"
    }
    lappend lines "tran $step [seconds $stop] 0 $step" $control ".endc" ".end"
    join $lines \n
}

# The reference must be running and settled in every window, because a
# point that is not gives no current law to fit or to compare.
proc window_currents {result count meters what} {
    global settle_pct current_low current_high
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach meter $meters {
            set late  [dict get $result late_${meter}_$index]
            set early [dict get $result early_${meter}_$index]
            if {$meter ne "vsup"} {
                if {$late < $current_low || $late > $current_high} {
                    fail_figure [format "%s window %d: %s carries %.4g uA, outside the running window" \
                        $what $index $meter [expr {$late * 1e6}]]
                }
                if {abs($late / $early - 1) * 100 > $settle_pct} {
                    fail_figure [format "%s window %d: %s still moves by %.3f %%" \
                        $what $index $meter [expr {abs($late / $early - 1) * 100}]]
                }
            }
            lappend row $late
        }
        lappend rows $row
    }
    return $rows
}

try {

    # ========================================================================
    # Inputs
    # ========================================================================

    set header  [require_env SIGNOFF_HEADER]
    set netlist [require_env SIGNOFF_NETLIST]
    set folder  [require_env SIGNOFF_DIR]
    set corner  [require_env SIGNOFF_CORNER]
    set temp    [require_env SIGNOFF_TEMP]
    set top     [file join $root spice shim_bias.spice]
    set load    [file join $root benches load.spice]

    foreach path [list $header $netlist $top $load $va_source] {
        if {![file exists $path]} {
            error "missing input file $path"
        }
    }
    if {![shim::ngspice::is_number $temp]} {
        error "corner temperature '$temp' is not a number"
    }

    # The transistors must be the netlist that sign-off supplies, every leaf
    # block of it, and never a copy from elsewhere.
    set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read_text $netlist]]
    set defined [lmap {whole name} $defined {string tolower $name}]
    set absent  [lmap cell $leaf_cells {if {$cell in $defined} continue; set cell}]
    if {[llength $absent]} {
        error "$netlist does not define [join $absent {, }]"
    }

    set includes [join [list ".include $header" ".include $netlist" ".include $top" \
        ".include $load"] \n]

    # ========================================================================
    # Model build
    # ========================================================================

    set openvaf [auto_execok openvaf]
    if {$openvaf eq ""} {
        error "openvaf not found on PATH"
    }
    set osdi [file join $folder shim_bias.osdi]
    file delete $osdi
    if {[catch {exec {*}$openvaf $va_source -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf could not compile $va_source: $message"
    }

    # ========================================================================
    # Fit runs at three temperatures
    # ========================================================================

    # Output 1 sits on a voltage source at VDD/2 and goes near the rail in
    # the last window, and outputs 2 to 4 drive their loads.
    set fit_outputs [join [list \
        "vm1 out1 vset1 0" \
        "vm2 out2 load2 0" "vm3 out3 load3 0" "vm4 out4 load4 0" \
        "xload2 load2 0 shim_load" "xload3 load3 0 shim_load" "xload4 load4 0 shim_load"] \n]
    set dut "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 shim_bias"
    set meters {vm1 vm2 vm3 vm4 vsup}

    set core_points [dict create]
    set started [clock milliseconds]
    foreach fit_temp $fit_temps {
        set windows {}
        foreach code $fit_codes {
            lappend windows [list code$code $code $shim::model::vdd_nom [expr {$shim::model::vdd_nom / 2}]]
        }
        if {$fit_temp == $shim::model::tnom} {
            foreach vdd $line_supplies {
                lappend windows [list line$vdd $line_code $vdd [expr {$vdd / 2}]]
            }
            lappend windows [list low $line_code $shim::model::vdd_nom $compliance_low]
            lappend windows [list high $line_code $shim::model::vdd_nom \
                [expr {$shim::model::vdd_nom - $compliance_headroom}]]
            lappend windows [list knee $line_code $shim::model::vdd_nom \
                [expr {$shim::model::vdd_nom - $knee_headroom}] $knee_window]
        }
        lassign [stimulus $windows] sources ends
        lassign [window_measures $ends $meters] measures wanted
        set name fit_[string map {- m} $fit_temp]
        set result [shim::ngspice::run $folder $name \
            [deck "shim-bias model fit at $fit_temp C" $includes $sources $dut $fit_outputs \
                 $meters [lindex $ends end] $measures $fit_temp] $wanted]
        if {abs([analysis_temp [file join $folder $name.log]] - $fit_temp) > 1e-6} {
            error "fit run $name did not run at $fit_temp C"
        }
        set rows [window_currents $result [llength $windows] $meters "fit at $fit_temp C"]

        # Rows hold output 1 to 4 and the supply current, which flows into vsup.
        foreach window $windows row $rows {
            set label [lindex $window 0]
            set mean  [expr {([lindex $row 0] + [lindex $row 1] + [lindex $row 2] + [lindex $row 3]) / 4}]
            dict set measured $fit_temp $label [list {*}$row $mean]
        }
        set points {}
        foreach code $fit_codes {
            lappend points [list $code [lindex [dict get $measured $fit_temp code$code] 5]]
        }
        try {
            dict set core_points $fit_temp [shim::model::fit_core $points $fit_temp]
        } trap {SHIM MODEL FIT} {message} {
            fail_figure "at $fit_temp C $message"
        }
    }

    # ========================================================================
    # Parameters
    # ========================================================================

    set at_nominal [lindex $fit_temps [lsearch -exact -real $fit_temps $shim::model::tnom]]
    set unit_points {}
    set spec_points {}
    foreach fit_temp $fit_temps {
        lassign [dict get $core_points $fit_temp] r_unit i_spec
        lappend unit_points [list $fit_temp $r_unit]
        lappend spec_points [list $fit_temp $i_spec]
    }
    lassign [shim::model::temperature_law $unit_points] r_unit tc1_unit tc2_unit
    lassign [shim::model::temperature_law $spec_points] i_spec tc1_spec tc2_spec

    set nominal [dict get $measured $at_nominal line$shim::model::vdd_nom]
    set mean    [lindex $nominal 5]
    set line    [shim::model::line_slope [lmap vdd $line_supplies {
        list $vdd [lindex [dict get $measured $at_nominal line$vdd] 5]}]]
    set lambda  [shim::model::output_slope \
        $compliance_low [lindex [dict get $measured $at_nominal low] 0] \
        [expr {$shim::model::vdd_nom - $compliance_headroom}] [lindex [dict get $measured $at_nominal high] 0] \
        [expr {$shim::model::vdd_nom / 2}] [lindex $nominal 0]]

    # The knee is read against the current that the output slope gives at
    # the knee's own voltage.
    set offset  [expr {$knee_headroom - $shim::model::vdd_nom / 2}]
    set v_knee  [shim::model::knee_scale $knee_headroom \
        [lindex [dict get $measured $at_nominal knee] 0] \
        [expr {[lindex $nominal 0] * (1 + $lambda * $offset)}]]

    set supply [expr {-[lindex $nominal 4]}]
    set parameters [dict create \
        r_unit $r_unit tc1_unit $tc1_unit tc2_unit $tc2_unit \
        i_spec $i_spec tc1_spec $tc1_spec tc2_spec $tc2_spec \
        line $line lambda $lambda v_knee $v_knee \
        supply_ratio [expr {($supply - 4 * $mean) / $mean}]]
    foreach k {1 2 3 4} {
        dict set parameters gain$k [expr {[lindex $nominal [expr {$k - 1}]] / $mean}]
    }
    if {[dict get $parameters supply_ratio] < 0} {
        error "supply current [format %.4g $supply] A is less than the four outputs"
    }
    set card [shim::model::card shim_bias_$corner $parameters]
    write_text [file join $folder shim_bias_$corner.lib] [join [list \
        "* model card of shim_bias, fitted at corner $corner by benches/model.tcl" $card] \n]

    # ========================================================================
    # Comparison over the supply sweep at the corner
    # ========================================================================

    set windows {}
    foreach code $compare_codes {
        foreach vdd $compare_vdds {
            lappend windows [list [format "code %d, %.2f V" $code $vdd] $code $vdd [expr {$vdd / 2}]]
        }
    }
    lassign [stimulus $windows] sources ends
    set compare_meters {vm1 vm2 vm3 vm4}
    lassign [window_measures $ends $compare_meters] measures wanted
    set outputs ".include [file join $root benches outputs.spice]"

    set result [shim::ngspice::run $folder compare \
        [deck "shim-bias transistors over the supply sweep" $includes $sources $dut $outputs \
             $compare_meters [lindex $ends end] $measures] $wanted]
    if {abs([analysis_temp [file join $folder compare.log]] - $temp) > 1e-6} {
        error "transistor comparison did not run at the corner's $temp C"
    }
    set transistors [window_currents $result [llength $windows] $compare_meters "transistors"]

    set model_includes [join [list ".include $header" ".include $load" \
        ".include [file join $folder shim_bias_$corner.lib]"] \n]
    set model_dut "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 shim_bias_$corner"
    set result [shim::ngspice::run $folder model \
        [deck "shim-bias model over the supply sweep" $model_includes $sources $model_dut $outputs \
             $compare_meters [lindex $ends end] "pre_osdi $osdi\n$measures"] $wanted]
    if {abs([analysis_temp [file join $folder model.log]] - $temp) > 1e-6} {
        error "model comparison did not run at the corner's $temp C"
    }
    set models [window_currents $result [llength $windows] $compare_meters "model"]
    puts stderr [format "model: %.1f s for all runs" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # ========================================================================
    # Figure
    # ========================================================================

    set rows  {}
    set table {}
    foreach window $windows transistor $transistors model $models {
        foreach k {1 2 3 4} value $transistor fitted $model {
            lappend rows [list "[lindex $window 0], output $k" $fitted $value]
        }
        lappend table [format "%-16s %12.6g %12.6g" [lindex $window 0] [lindex $transistor 0] [lindex $model 0]]
    }
    write_text [file join $folder comparison.txt] [join [list \
        "# output 1 at corner $corner, $temp C: window, transistors (A), model (A)" {*}$table] \n]

    lassign [shim::model::worst $rows] error_pct where
    puts stderr "model: worst at $where"
    puts [format "error_pct = %.4f" $error_pct]

} on error {message} {
    puts stderr "model: $message"
    exit 1
}
