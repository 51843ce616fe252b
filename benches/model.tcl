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

# Output pins of the top level after TRIM0, in order, each with its
# ammeter, its gain and knee keys on the model card, and the headroom at
# which it sits in the fit's code windows ({} for a load). A knee key of {}
# is the plain outputs' shared knee. A sink's headroom is its own voltage
# above VSS, and its ammeter reads the current into its pin.
set outputs {
    {IOUT1  vm1  gain1      {}    0.05}
    {IOUT2  vm2  gain2      {}    0.15}
    {IOUT3  vm3  gain3      {}    {}}
    {IOUT4  vm4  gain4      {}    {}}
    {IRC1   vmr1 gain_rc1   _rc1  0.05}
    {IRC2   vmr2 gain_rc2   _rc2  0.15}
    {ISNK1  vms1 gain_snk1  _snk  0.1}
    {ISNK2  vms2 gain_snk2  _snk  {}}
    {ISNK3  vms3 gain_snk3  _snk  {}}
    {ISNK4  vms4 gain_snk4  _snk  {}}
}

# output pins of the model, in its order, and those that sink current
set model_pins {IOUT1 IOUT2 IOUT3 IOUT4 IRC1 IRC2 ISNK1 ISNK2 ISNK3 ISNK4}
set sink_pins  {ISNK1 ISNK2 ISNK3 ISNK4}

set fit_temps     {-40 27 105}
set fit_codes     {0 31}
set line_code     16
set line_supplies {1.62 1.8 1.98}
set compliance_low      0.2
set compliance_headroom 0.6
set sink_low            0.35
set sink_headroom       0.2

# Supplies of the floor windows for codes 0 and 31 at each fit temperature,
# each pair on the ramp of the floor at every corner.
set floor_supplies {
    -40 {0 {1.3 1.2}   31 {1.45 1.3}}
    27  {0 {1.2 1.1}   31 {1.4 1.2}}
    105 {0 {1.15 1.05} 31 {1.35 1.15}}
}

set compare_codes {4 7 8 10 15 16 21 27}
set compare_vdds  {1.62 1.71 1.8 1.89 1.98}
set ramp_end      6e-6
set first_window  30e-6
set code_window   10e-6
set step_window   10e-6
set knee_window   16e-6
set floor_window  16e-6
set average       2e-6
set edge          100e-9
set step          20n
set settle_pct    0.1
set current_low   1e-6
set current_high  50e-6
set failing_pct   100
set leaf_cells    {shim_startup shim_core shim_cascode shim_outbank shim_rcbank shim_sinkbank}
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

# A window holds one code, a supply and the voltages of the outputs that sit
# on sources (a dict of pin and voltage, VDD/2 for a pin not named), and may
# give its own length. Each bit pin, the supply and the output sources step
# at the window's start with short edges, after a ramp to the first levels.
proc stimulus {windows pins} {
    global ramp_end first_window code_window step_window edge
    set starts {}
    set ends   {}
    set time   $ramp_end
    set last   {}
    foreach window $windows {
        lassign $window label code vdd volts length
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

    set level {{window pin} {
        lassign $window label code vdd volts
        if {[dict exists $volts $pin]} {
            return [dict get $volts $pin]
        }
        expr {$vdd / 2}
    }}
    set first [lindex $windows 0]
    set supply [list 0 0 1e-6 0 $ramp_end [lindex $first 2]]
    foreach pin $pins {
        set output($pin) [list 0 0 1e-6 0 $ramp_end [apply $level $first $pin]]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set bits($bit) [list 0 [expr {([lindex $first 1] >> $bit) & 1}]]
    }
    foreach window [lrange $windows 1 end] start [lrange $starts 1 end] previous [lrange $windows 0 end-1] {
        set code [lindex $window 1]
        set rise [expr {$start + $edge}]
        lappend supply $start [lindex $previous 2] $rise [lindex $window 2]
        foreach pin $pins {
            lappend output($pin) $start [apply $level $previous $pin] $rise [apply $level $window $pin]
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend bits($bit) $start [expr {([lindex $previous 1] >> $bit) & 1}] \
                $rise [expr {($code >> $bit) & 1}]
        }
    }

    set pwl {{points} {join [lmap value $points {seconds $value}] " "}}
    set lines [list "vsup vramp 0 pwl([apply $pwl $supply])"]
    foreach pin $pins {
        lappend lines "vset_[string tolower $pin] set_[string tolower $pin] 0 pwl([apply $pwl $output($pin)])"
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vbit$bit bit$bit 0 pwl([apply $pwl $bits($bit)])"
        lappend lines "btrim$bit tbus$bit 0 v = v(vramp) * v(bit$bit)"
        lappend lines "rtrim$bit tbus$bit trim$bit 1k"
    }
    return [list [join $lines \n] $ends]
}

# Voltage of an output pin at a headroom, below the supply for a source
# and above VSS for a sink
proc pin_voltage {pin headroom vdd} {
    if {$pin in $::sink_pins} {
        return $headroom
    }
    expr {$vdd - $headroom}
}

# Ammeter and load or source of each listed output, and the pins left idle
# on loads. A pin in sourced goes to its source, every other one to a load,
# which for a sink is the PMOS diode from the supply of benches/sinks.spice.
# Every ammeter reads a working output as positive.
proc output_lines {rows sourced {idle {}}} {
    set lines {}
    foreach row $rows {
        lassign $row pin meter
        set node [string tolower $pin]
        set sink [expr {$pin in $::sink_pins}]
        if {$pin in $sourced} {
            lappend lines [expr {$sink ? "$meter set_$node $node 0" : "$meter $node set_$node 0"}]
        } elseif {$sink} {
            lappend lines "$meter load_$node $node 0" "xload_$node vdd load_$node shim_sink_load"
        } else {
            lappend lines "$meter $node load_$node 0" "xload_$node load_$node 0 shim_load"
        }
    }
    foreach pin $idle {
        set node [string tolower $pin]
        if {$pin in $::sink_pins} {
            lappend lines "xload_$node vdd $node shim_sink_load"
        } else {
            lappend lines "xload_$node $node 0 shim_load"
        }
    }
    join $lines \n
}

# Headroom and ratio to its flat current of each output of one knee key in
# a code window, with the flat current carried to the output's own voltage
# by the output slope
proc knee_points {outputs pins gains row flat lambda knee_key} {
    set points {}
    foreach output $outputs {
        lassign $output pin meter gain_key key headroom
        if {$headroom eq "" || $key ne $knee_key} {
            continue
        }
        set value [lindex $row [lsearch -exact $pins $pin]]
        set reference [expr {[dict get $gains $pin] * $flat
            * exp($lambda * ($headroom - $shim::model::vdd_nom / 2))}]
        lappend points [list $headroom [expr {$value / $reference}]]
    }
    return $points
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
        ".save [join [lmap meter $meters {format i(%s) $meter}]]" ".options method=gear klu" ".control"]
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

    set pins     [lmap row $outputs {lindex $row 0}]
    set meters   [lmap row $outputs {lindex $row 1}]
    set sourced  [lmap row $outputs {if {[lindex $row 4] eq ""} continue; lindex $row 0}]
    set source_pins [lmap pin $pins {if {$pin in $sink_pins} continue; set pin}]
    set sinks       [lmap pin $pins {if {$pin ni $sink_pins} continue; set pin}]
    set loaded      [lmap pin $source_pins {if {$pin in $sourced} continue; set pin}]
    set probe      [lindex [lmap pin $sourced {if {$pin in $sink_pins} continue; set pin}] 0]
    set sink_probe [lindex [lmap pin $sourced {if {$pin ni $sink_pins} continue; set pin}] 0]
    if {$probe eq "" || [llength $loaded] == 0} {
        error "the fit needs at least one source in the knee and one on a load"
    }
    if {[llength $sinks] && $sink_probe eq ""} {
        error "the fit needs at least one sink in the knee"
    }
    foreach pin $pins {
        if {$pin ni $model_pins} {
            error "output $pin is not a pin of the model"
        }
    }
    set nodes [lmap pin $pins {string tolower $pin}]
    set dut   "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 [join $nodes] shim_bias"
    set vdd_nom $shim::model::vdd_nom

    # The code windows put each sourced output at its headroom, while the
    # loaded sources give the core current.
    set knee_volts {}
    foreach row $outputs {
        lassign $row pin meter gain_key knee_key headroom
        if {$headroom ne ""} {
            dict set knee_volts $pin [pin_voltage $pin $headroom $vdd_nom]
        }
    }

    # The slope windows put each probe at the near and far ends of its
    # compliance window, as headrooms.
    set slope_probes [list [list $probe lambda $compliance_headroom \
        [expr {$vdd_nom - $compliance_low}]]]
    if {$sink_probe ne ""} {
        lappend slope_probes [list $sink_probe lambda_snk $sink_low [expr {$vdd_nom - $sink_headroom}]]
    }
    set near_volts {}
    set far_volts  {}
    foreach slope_probe $slope_probes {
        lassign $slope_probe pin slope_key near far
        dict set near_volts $pin [pin_voltage $pin $near $vdd_nom]
        dict set far_volts  $pin [pin_voltage $pin $far $vdd_nom]
    }

    set started [clock milliseconds]
    set measured [dict create]
    foreach fit_temp $fit_temps {
        if {![dict exists $floor_supplies $fit_temp]} {
            error "no floor supplies for $fit_temp C"
        }
        set windows {}
        foreach code $fit_codes {
            set length [expr {[llength $windows] == 0 ? $first_window : $knee_window}]
            lappend windows [list code$code $code $vdd_nom $knee_volts $length]
            foreach vdd [dict get $floor_supplies $fit_temp $code] {
                lappend windows [list floor${code}_$vdd $code $vdd {} $floor_window]
            }
        }
        if {$fit_temp == $shim::model::tnom} {
            foreach vdd $line_supplies {
                lappend windows [list line$vdd $line_code $vdd {}]
            }
            lappend windows [list near $line_code $vdd_nom $near_volts]
            lappend windows [list far $line_code $vdd_nom $far_volts]
        }
        lassign [stimulus $windows $sourced] sources ends
        lassign [window_measures $ends [list {*}$meters vsup]] measures wanted
        set name fit_[string map {- m} $fit_temp]
        set result [shim::ngspice::run $folder $name \
            [deck "shim-bias model fit at $fit_temp C" $includes $sources $dut \
                 [output_lines $outputs $sourced] [list {*}$meters vsup] [lindex $ends end] \
                 $measures $fit_temp] $wanted]
        if {abs([analysis_temp [file join $folder $name.log]] - $fit_temp) > 1e-6} {
            error "fit run $name did not run at $fit_temp C"
        }
        set rows [window_currents $result [llength $windows] [list {*}$meters vsup] "fit at $fit_temp C"]

        # Rows hold every output's current and then the supply current,
        # which flows into vsup.
        foreach window $windows row $rows {
            dict set measured $fit_temp [lindex $window 0] $row
        }
    }

    # ========================================================================
    # Gains, core and line
    # ========================================================================

    # Every output is flat in the nominal line window, so each gain is its
    # output over the mean of the sources there. The sink bank copies the
    # core through a mirror of its own, so its sinks take no part in the
    # core, line and floor fits.
    set at_nominal [lindex $fit_temps [lsearch -exact -real $fit_temps $shim::model::tnom]]
    if {$at_nominal eq ""} {
        error "no fit temperature at $shim::model::tnom C"
    }
    set nominal [dict get $measured $at_nominal line$vdd_nom]
    set mean 0.0
    foreach pin $pins value [lrange $nominal 0 end-1] {
        if {$pin in $source_pins} {
            set mean [expr {$mean + $value / [llength $source_pins]}]
        }
    }
    set gains [dict create]
    foreach pin $pins value [lrange $nominal 0 end-1] {
        dict set gains $pin [expr {$value / $mean}]
    }

    # Core current of a window, as the mean of each named output over its
    # gain
    set core_of {{row which} {
        upvar 1 pins pins gains gains
        set sum 0.0
        foreach pin $pins value [lrange $row 0 end-1] {
            if {$pin in $which} {
                set sum [expr {$sum + $value / [dict get $gains $pin]}]
            }
        }
        expr {$sum / [llength $which]}
    }}

    set core_points [dict create]
    set flat [dict create]
    foreach fit_temp $fit_temps {
        set points {}
        foreach code $fit_codes {
            set current [apply $core_of [dict get $measured $fit_temp code$code] $loaded]
            dict set flat $fit_temp $code $current
            lappend points [list $code $current]
        }
        try {
            dict set core_points $fit_temp [shim::model::fit_core $points $fit_temp]
        } trap {SHIM MODEL FIT} {message} {
            fail_figure "at $fit_temp C $message"
        }
    }

    set unit_points {}
    set spec_points {}
    foreach fit_temp $fit_temps {
        lassign [dict get $core_points $fit_temp] r_unit i_spec
        lappend unit_points [list $fit_temp $r_unit]
        lappend spec_points [list $fit_temp $i_spec]
    }
    lassign [shim::model::temperature_law $unit_points] r_unit tc1_unit tc2_unit
    lassign [shim::model::temperature_law $spec_points] i_spec tc1_spec tc2_spec

    set line [shim::model::line_slope [lmap vdd $line_supplies {
        list $vdd [apply $core_of [dict get $measured $at_nominal line$vdd] $source_pins]}]]

    set parameters [dict create \
        r_unit $r_unit tc1_unit $tc1_unit tc2_unit $tc2_unit \
        i_spec $i_spec tc1_spec $tc1_spec tc2_spec $tc2_spec line $line]
    foreach row $outputs {
        dict set parameters [lindex $row 2] [dict get $gains [lindex $row 0]]
    }

    # ========================================================================
    # Supply floor at each fit temperature
    # ========================================================================

    set floor_laws {v_floor {} r_floor {} v_ramp {} r_ramp {}}
    foreach fit_temp $fit_temps {
        set points {}
        foreach code $fit_codes {
            foreach vdd [dict get $floor_supplies $fit_temp $code] {
                set current [apply $core_of [dict get $measured $fit_temp floor${code}_$vdd] $source_pins]
                set reference [dict get $flat $fit_temp $code]
                lappend points [list $code $reference $vdd \
                    [shim::model::floor_fraction $vdd $current $reference $line]]
            }
        }
        try {
            set fitted [shim::model::floor_fit $points]
        } trap {SHIM MODEL FIT} {message} {
            fail_figure "supply floor at $fit_temp C: $message"
        }
        foreach key {v_floor r_floor v_ramp r_ramp} value $fitted {
            dict lappend floor_laws $key [list $fit_temp $value]
        }
    }
    dict for {key points} $floor_laws {
        lassign [shim::model::temperature_law $points] value tc1 tc2
        dict set parameters $key $value
        dict set parameters tc1_$key $tc1
        dict set parameters tc2_$key $tc2
    }

    # ========================================================================
    # Output slope and knees
    # ========================================================================

    # Each knee key takes its points from the outputs that carry it, at
    # codes 0 and 31, read against the flat current that the output slope
    # of its kind gives at the point's own voltage. A key with two headrooms
    # finds its own sharpness, and one with a single headroom takes the
    # plain one.
    set knee_keys  {}
    set slope_keys [dict create]
    foreach row $outputs {
        lassign $row pin meter gain_key knee_key headroom
        if {$headroom ne "" && $knee_key ni $knee_keys} {
            lappend knee_keys $knee_key
        }
        set slope_key [expr {$pin in $sink_pins ? "lambda_snk" : "lambda"}]
        if {[dict exists $slope_keys $knee_key] && [dict get $slope_keys $knee_key] ne $slope_key} {
            error "knee key '$knee_key' is shared by sources and sinks"
        }
        dict set slope_keys $knee_key $slope_key
    }
    if {"" ni $knee_keys} {
        error "no plain output sits in the knee"
    }
    set knee_keys [linsert [lsearch -all -inline -not -exact $knee_keys {}] 0 {}]

    set fit_knees {{slopes} {
        upvar 1 outputs outputs fit_temps fit_temps fit_codes fit_codes measured measured \
            flat flat gains gains knee_keys knee_keys pins pins slope_keys slope_keys
        set laws [dict create]
        foreach fit_temp $fit_temps {
            set sharp_plain {}
            foreach knee_key $knee_keys {
                set slope [dict get $slopes [dict get $slope_keys $knee_key]]
                set scales {}
                set sharps {}
                foreach code $fit_codes {
                    set points [knee_points $outputs $pins $gains [dict get $measured $fit_temp code$code] \
                        [dict get $flat $fit_temp $code] $slope $knee_key]
                    set headrooms [lsort -unique -real [lmap point $points {lindex $point 0}]]
                    if {[llength $headrooms] >= 2} {
                        lassign [shim::model::knee_fit $points] scale sharp
                    } else {
                        lassign [shim::model::knee_fit $points $sharp_plain] scale sharp
                    }
                    lappend scales $scale
                    lappend sharps $sharp
                }

                # one sharpness at this temperature, and the scales again with it
                set sharp [expr {sqrt([lindex $sharps 0] * [lindex $sharps 1])}]
                if {$knee_key eq ""} {
                    set sharp_plain $sharp
                }
                set scales {}
                foreach code $fit_codes {
                    set points [knee_points $outputs $pins $gains [dict get $measured $fit_temp code$code] \
                        [dict get $flat $fit_temp $code] $slope $knee_key]
                    lappend scales [lindex [shim::model::knee_fit $points $sharp] 0]
                }
                lassign [shim::model::knee_power \
                    [dict get $flat $fit_temp [lindex $fit_codes 0]] [lindex $scales 0] \
                    [dict get $flat $fit_temp [lindex $fit_codes 1]] [lindex $scales 1]] v_knee knee_exp
                dict lappend laws v_knee$knee_key [list $fit_temp $v_knee]
                dict lappend laws knee_exp$knee_key [list $fit_temp $knee_exp]
                dict lappend laws knee_sharp$knee_key [list $fit_temp $sharp]
            }
        }
        set result [dict create]
        dict for {key points} $laws {
            lassign [shim::model::temperature_law $points] value tc1 tc2
            dict set result $key $value
            dict set result tc1_$key $tc1
            dict set result tc2_$key $tc2
        }
        return $result
    }}

    # Each kind's output slope is read from its probe at the near and far
    # ends of its compliance window and at VDD/2, first as it stands and
    # then with the knee's own small share at those headrooms taken out. A
    # headroom h enters output_slope as the voltage vdd_nom - h of a source.
    set line_flat [apply $core_of $nominal $source_pins]
    set read_slopes {{knees} {
        upvar 1 slope_probes slope_probes outputs outputs pins pins measured measured \
            at_nominal at_nominal vdd_nom vdd_nom line_flat line_flat
        set slopes [dict create]
        foreach slope_probe $slope_probes {
            lassign $slope_probe pin slope_key near far
            set index    [lsearch -exact $pins $pin]
            set knee_key [lindex [lsearch -exact -inline -index 0 $outputs $pin] 3]
            set points   {}
            foreach window [list far near line$vdd_nom] headroom [list $far $near [expr {$vdd_nom / 2}]] {
                set current [lindex [dict get $measured $at_nominal $window] $index]
                if {[dict size $knees]} {
                    set scale [expr {[dict get $knees v_knee$knee_key]
                        * pow($line_flat / $shim::model::i_knee, [dict get $knees knee_exp$knee_key])}]
                    set current [expr {$current / [shim::model::knee_value $headroom $scale \
                        [dict get $knees knee_sharp$knee_key]]}]
                }
                lappend points [expr {$vdd_nom - $headroom}] $current
            }
            dict set slopes $slope_key [shim::model::output_slope {*}$points]
        }
        return $slopes
    }}
    try {
        set slopes [apply $read_slopes {}]
        set knees  [apply $fit_knees $slopes]
        set slopes [apply $read_slopes $knees]
        set knees  [apply $fit_knees $slopes]
    } trap {SHIM MODEL FIT} {message} {
        fail_figure "output knee: $message"
    }
    set parameters [dict merge $parameters $slopes $knees]

    # The supply feeds the sources and the sinks on their loads, but not a
    # sink held by its own source.
    set drawn 0.0
    foreach pin $pins value [lrange $nominal 0 end-1] {
        if {$pin ni $sink_pins || $pin ni $sourced} {
            set drawn [expr {$drawn + $value}]
        }
    }
    set supply [expr {-[lindex $nominal end]}]
    dict set parameters supply_ratio [expr {($supply - $drawn) / $mean}]
    if {[dict get $parameters supply_ratio] < 0} {
        error "supply current [format %.4g $supply] A is less than the outputs'"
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
            lappend windows [list [format "code %d, %.2f V" $code $vdd] $code $vdd {}]
        }
    }
    lassign [stimulus $windows {}] sources ends
    lassign [window_measures $ends $meters] measures wanted

    set result [shim::ngspice::run $folder compare \
        [deck "shim-bias transistors over the supply sweep" $includes $sources $dut \
             [output_lines $outputs {}] $meters [lindex $ends end] $measures] $wanted]
    if {abs([analysis_temp [file join $folder compare.log]] - $temp) > 1e-6} {
        error "transistor comparison did not run at the corner's $temp C"
    }
    set transistors [window_currents $result [llength $windows] $meters "transistors"]

    # Any pin of the model that the top level lacks sits on a load.
    set model_includes [join [list ".include $header" ".include $load" \
        ".include [file join $folder shim_bias_$corner.lib]"] \n]
    set idle      [lmap pin $model_pins {if {$pin in $pins} continue; set pin}]
    set model_dut "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 [string tolower [join $model_pins]] shim_bias_$corner"
    set result [shim::ngspice::run $folder model \
        [deck "shim-bias model over the supply sweep" $model_includes $sources $model_dut \
             [output_lines $outputs {} $idle] $meters [lindex $ends end] "pre_osdi $osdi\n$measures"] $wanted]
    if {abs([analysis_temp [file join $folder model.log]] - $temp) > 1e-6} {
        error "model comparison did not run at the corner's $temp C"
    }
    set models [window_currents $result [llength $windows] $meters "model"]
    puts stderr [format "model: %.1f s for all runs" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # ========================================================================
    # Figure
    # ========================================================================

    set rows      {}
    set sink_rows {}
    set table     {}
    set shown     [list [lindex $source_pins 0] {*}[lrange $sinks 0 0]]
    foreach window $windows transistor $transistors model $models {
        set line [format %-16s [lindex $window 0]]
        foreach pin $pins value $transistor fitted $model {
            set row [list "[lindex $window 0], $pin" $fitted $value]
            lappend rows $row
            if {$pin in $sink_pins} {
                lappend sink_rows $row
            }
            if {$pin in $shown} {
                append line [format " %12.6g %12.6g" $value $fitted]
            }
        }
        lappend table $line
    }
    write_text [file join $folder comparison.txt] [join [list \
        "# [join $shown { and }] at corner $corner, $temp C: window, then transistors (A) and model (A) of each" \
        {*}$table] \n]

    lassign [shim::model::worst $rows] error_pct where
    puts stderr "model: worst at $where"
    if {[llength $sink_rows]} {
        lassign [shim::model::worst $sink_rows] sink_pct sink_where
        puts stderr [format "model: worst sink %.4f %% at %s" $sink_pct $sink_where]
    }
    puts [format "error_pct = %.4f" $error_pct]

} on error {message} {
    puts stderr "model: $message"
    exit 1
}
