# ----------------------------------------------------------------------------
# grid.tcl    Fitted model over the full grid and beyond its fit
# ----------------------------------------------------------------------------

# Usage: tclsh scripts/grid.tcl FIT_FOLDER OUT_FOLDER
#        tclsh scripts/grid.tcl --checks FIT_FOLDER OUT_FOLDER
# FIT_FOLDER holds one folder per corner from the model bench, each with its
# model card shim_bias_CORNER.lib and the netlists that sign-off gave it.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts trim.tcl]

# ============================================================================
# Grid
# ============================================================================

set temps      {-40 -15 10 27 50 80 105}
set supplies   {1.62 1.71 1.8 1.89 1.98}
set vout_low   0.2
set vout_step  0.05
set headroom   0.6
set sink_low      0.35
set sink_headroom 0.2
set trim_temp  27
set trim_vdd   1.8
set target     10e-6

proc seconds {value} {
    format %.6g $value
}

proc read_rows {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: expected vout, code and current, got '$line'"
        }
        foreach field $fields {
            if {![shim::ngspice::is_number $field]} {
                error "$path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# One deck per corner. Each supply and temperature gets a nested sweep of
# output 1 voltage and trim code over its compliance window, and one of
# sink 1, and the trim pins follow the supply. Sink 1 is held through an
# ammeter that reads the current into its pin, so a working sink reads
# positive like a working source.
proc grid_deck {card osdi folder} {
    global temps supplies vout_low vout_step headroom sink_low sink_headroom
    set lines [list "shim-bias model grid" ".include $card" \
        "vsup vdd 0 dc 1.8" "ren vdd en 1k" "vcode code 0 dc 0"]
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines "btrim$bit trim$bit 0 v = v(vdd) * (floor(v(code)/$weight) - 2*floor(v(code)/[expr {2 * $weight}]))"
    }
    lappend lines \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 rc1 rc2 snk1 snk2 snk3 snk4 [dict get [shim::model::read_card $card] name]" \
        "vo1 out1 0 dc 0.9" "vo2 out2 0 dc 0.9" "vo3 out3 0 dc 0.9" "vo4 out4 0 dc 0.9" \
        "vrc1 rc1 0 dc 0.9" "vrc2 rc2 0 dc 0.9" \
        "vs1 sset1 0 dc 0.9" "vms1 sset1 snk1 0" "vs2 snk2 0 dc 0.9" "vs3 snk3 0 dc 0.9" "vs4 snk4 0 dc 0.9" \
        ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames"
    set files {}
    foreach temp $temps {
        foreach vdd $supplies {
            set top      [expr {$vdd - $headroom + 1e-9}]
            set sink_top [expr {$vdd - $sink_headroom + 1e-9}]
            set file      [file join $folder [format "grid_%s_%s.txt" $temp $vdd]]
            set sink_file [file join $folder [format "sink_%s_%s.txt" $temp $vdd]]
            lappend lines "option temp = $temp" "alter vsup dc = $vdd" \
                "dc vo1 $vout_low [seconds $top] $vout_step vcode 0 31 1" \
                "wrdata $file v(code) i(vo1)" \
                "dc vs1 $sink_low [seconds $sink_top] $vout_step vcode 0 31 1" \
                "wrdata $sink_file v(code) i(vms1)"
            lappend files [list out1 $temp $vdd $file] [list snk1 $temp $vdd $sink_file]
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $files]
}

# ============================================================================
# Checks beyond the fit
# ============================================================================

set check_low_corners {tt ss_cold}
set check_low_vdds    {1.0 1.3 1.45}
set check_low_codes   {0 16 31}
set check_knee_codes  {0 16 29 31}
set check_knee_vdds   {1.62 1.98}
set check_headrooms   {0.15 0.05}
set check_sink_volts  {0.2 0.05}
set check_sweep_codes {0 16 31}
set check_window      16e-6
set check_ramp        6e-6
set check_edge        100e-9

# Windows of code, supply and the voltages of outputs 1 and 2 and sinks 1
# and 2, held by sources; the trim pins follow the supply through 1 kOhm.
# Returns the sources and the window ends.
proc check_sources {windows} {
    global check_window check_ramp check_edge
    set held {out1 out2 snk1 snk2}
    set supply {0 0 1e-6 0}
    set first [lindex $windows 0]
    lappend supply [seconds $check_ramp] [lindex $first 1]
    foreach name $held index {2 3 4 5} {
        set level($name) [list 0 0 1e-6 0 [seconds $check_ramp] [lindex $first $index]]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set bits($bit) [list 0 [expr {([lindex $first 0] >> $bit) & 1}]]
    }
    set time $check_ramp
    set ends {}
    foreach window $windows previous [concat [list $first] [lrange $windows 0 end-1]] {
        lassign $window code vdd
        if {[llength $window] != 6} {
            error "check window '$window' does not give code, supply and four pin voltages"
        }
        set rise [expr {$time + $check_edge}]
        if {$time > $check_ramp} {
            lappend supply [seconds $time] [lindex $previous 1] [seconds $rise] $vdd
            foreach name $held index {2 3 4 5} {
                lappend level($name) [seconds $time] [lindex $previous $index] [seconds $rise] [lindex $window $index]
            }
            for {set bit 0} {$bit < 5} {incr bit} {
                lappend bits($bit) [seconds $time] [expr {([lindex $previous 0] >> $bit) & 1}] \
                    [seconds $rise] [expr {($code >> $bit) & 1}]
            }
        }
        set time [expr {$time + $check_window}]
        lappend ends $time
    }
    set lines [list "vsup vdd 0 pwl($supply)" "ren vdd en 1k"]
    foreach name $held {
        lappend lines "vset_$name set_$name 0 pwl($level($name))"
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vbit$bit bit$bit 0 pwl($bits($bit))" \
            "btrim$bit tbus$bit 0 v = v(vdd) * v(bit$bit)" "rtrim$bit tbus$bit trim$bit 1k"
    }
    return [list [join $lines \n] $ends]
}

# One transient of the transistors or the model over the windows, with
# outputs 1 and 2 and sinks 1 and 2 on ammeters to their sources or loads,
# and the others on loads. Each sink's ammeter reads the current into its
# pin. Returns outputs 1 and 2 and sinks 1 and 2 at the end of each window.
proc check_run {folder name includes dut windows sourced temp {prelude {}}} {
    lassign [check_sources $windows] sources ends
    set meters {vm1 vm2 vms1 vms2}
    set lines [list "shim-bias model check $name" {*}$includes $sources $dut]
    foreach meter {vm1 vm2} node {out1 out2} {
        if {$sourced} {
            lappend lines "$meter $node set_$node 0"
        } else {
            lappend lines "$meter $node load_$node 0" "xload_$node load_$node 0 shim_load"
        }
    }
    foreach meter {vms1 vms2} node {snk1 snk2} {
        if {$sourced} {
            lappend lines "$meter set_$node $node 0"
        } else {
            lappend lines "$meter load_$node $node 0" "xload_$node vdd load_$node shim_sink_load"
        }
    }
    lappend lines "xload3 out3 0 shim_load" "xload4 out4 0 shim_load" \
        "xload_snk3 vdd snk3 shim_sink_load" "xload_snk4 vdd snk4 shim_sink_load" \
        ".save [join [lmap meter $meters {format i(%s) $meter}]]" ".options method=gear" ".control" {*}$prelude \
        "option temp = $temp" "tran 20n [seconds [lindex $ends end]] 0 20n"
    set wanted {}
    set index 0
    foreach end $ends {
        foreach meter $meters {
            set label ${meter}_$index
            lappend lines "meas tran m$label avg i($meter) from=[seconds [expr {$end - 2e-6}]] to=[seconds $end]" \
                "echo \"$label = \$&m$label\""
            lappend wanted $label
        }
        incr index
    }
    lappend lines ".endc" ".end"
    set result [shim::ngspice::run $folder $name [join $lines \n] $wanted]
    set rows {}
    for {set index 0} {$index < [llength $ends]} {incr index} {
        lappend rows [lmap meter $meters {dict get $result ${meter}_$index}]
    }
    return $rows
}

# Output pins of the top level after TRIM0, read from its .subckt line and
# its continuations
proc top_outputs {path} {
    set text [string map {"\n+" " "} [shim::ngspice::read_text $path]]
    if {![regexp -nocase -line {^\s*\.subckt\s+shim_bias\s+(.*)$} $text -> pins]} {
        error "no .subckt shim_bias in $path"
    }
    set pins [string toupper [regexp -all -inline {\S+} $pins]]
    set after [lsearch -exact $pins TRIM0]
    if {$after < 0} {
        error "shim_bias in $path has no TRIM0 pin"
    }
    return [lrange $pins [expr {$after + 1}] end]
}

proc corner_temp {header} {
    set text [shim::ngspice::read_text $header]
    if {![regexp -line {^\s*\.temp\s+(\S+)} $text -> temp]} {
        return {}
    }
    return $temp
}

# Model cards of the fit, the output folder and the model compiled into it
proc prepare {fit_folder out_folder} {
    global root
    set cards [lsort [glob -nocomplain -directory $fit_folder */shim_bias_*.lib]]
    if {[llength $cards] == 0} {
        error "no model card in $fit_folder"
    }
    file mkdir $out_folder
    set out_folder [file normalize $out_folder]
    set osdi [file join $out_folder shim_bias.osdi]
    exec openvaf [file join $root model shim_bias.va] -o $osdi 2>@1
    return [list $cards $out_folder $osdi]
}

proc run_checks {fit_folder out_folder} {
    global root check_low_corners check_low_vdds check_low_codes check_knee_codes check_knee_vdds
    global check_headrooms check_sink_volts check_sweep_codes
    lassign [prepare $fit_folder $out_folder] cards out_folder osdi
    set prelude [list "pre_osdi $osdi"]
    set load [file join $root benches load.spice]
    set report {}

    foreach card $cards {
        set card   [file normalize $card]
        set source [file dirname $card]
        set corner [string range [file rootname [file tail $card]] 10 end]
        set folder [file join $out_folder $corner]
        file mkdir $folder
        set header [file join $source header.spice]
        set cells  [file join $source cells.spice]
        foreach path [list $header $cells] {
            if {![file exists $path]} {
                error "$corner: no $path from the model bench"
            }
        }
        set temp [corner_temp $header]
        if {![shim::ngspice::is_number $temp]} {
            error "$corner: no corner temperature in $header"
        }
        set name [dict get [shim::model::read_card $card] name]
        set transistor_includes [list ".include $header" ".include $cells" \
            ".include [file join $root spice shim_bias.spice]" ".include $load"]
        set model_includes [list ".include $header" ".include $load" ".include $card"]
        # Outputs of the top level beyond IOUT4 sit on loads, apart from the
        # sinks, which each check connects itself.
        set extra [lrange [top_outputs [file join $root spice shim_bias.spice]] 4 end]
        set sinks [lsearch -all -inline -glob $extra ISNK*]
        if {$sinks ne {ISNK1 ISNK2 ISNK3 ISNK4}} {
            error "the top level's sinks are '$sinks', not ISNK1 to ISNK4"
        }
        set nodes [lmap pin $extra {string map {isnk snk} [string tolower $pin]}]
        set transistor_dut [join [list \
            "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 [join $nodes] shim_bias" \
            {*}[lmap pin $extra {
                if {$pin in $sinks} continue
                format "xload_%s %s 0 shim_load" [string tolower $pin] [string tolower $pin]
            }]] \n]
        set model_dut [join [list \
            "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 rc1 rc2 snk1 snk2 snk3 snk4 $name" \
            "xload5 rc1 0 shim_load" "xload6 rc2 0 shim_load"] \n]

        # supply below the sign-off range, outputs and sinks on loads
        if {$corner in $check_low_corners} {
            set windows {}
            foreach code $check_low_codes {
                foreach vdd [lsort -real -decreasing $check_low_vdds] {
                    lappend windows [list $code $vdd 0 0 0 0]
                }
            }
            set transistors [check_run $folder low_transistors $transistor_includes $transistor_dut $windows 0 $temp]
            set models      [check_run $folder low_model $model_includes $model_dut $windows 0 $temp $prelude]
            foreach window $windows transistor $transistors model $models {
                lassign $window code vdd
                foreach label {"low     " "low sink"} index {0 2} {
                    set measured [lindex $transistor $index]
                    set fitted   [lindex $model $index]
                    lappend report [format "%s %-8s %5s C  code %2d  %5.2f V               transistors %9.4f uA  model %9.4f uA  %+8.2f %%" \
                        $label $corner $temp $code $vdd [expr {$measured * 1e6}] [expr {$fitted * 1e6}] \
                        [expr {100 * ($fitted / $measured - 1)}]]
                }
            }
        }

        # outputs 1 and 2 near the rail, sinks 1 and 2 near VSS
        set windows {}
        foreach code $check_knee_codes {
            foreach vdd $check_knee_vdds {
                lassign $check_headrooms first second
                lappend windows [list $code $vdd [expr {$vdd - $first}] [expr {$vdd - $second}] {*}$check_sink_volts]
            }
        }
        set transistors [check_run $folder knee_transistors $transistor_includes $transistor_dut $windows 1 $temp]
        set models      [check_run $folder knee_model $model_includes $model_dut $windows 1 $temp $prelude]
        foreach window $windows transistor $transistors model $models {
            lassign $window code vdd
            foreach headroom $check_headrooms measured [lrange $transistor 0 1] fitted [lrange $model 0 1] {
                lappend report [format "knee     %-8s %5s C  code %2d  %5.2f V  VDD - %4.2f V  transistors %9.4f uA  model %9.4f uA  %+8.2f %%" \
                    $corner $temp $code $vdd $headroom [expr {$measured * 1e6}] [expr {$fitted * 1e6}] \
                    [expr {100 * ($fitted / $measured - 1)}]]
            }
            foreach volts $check_sink_volts measured [lrange $transistor 2 3] fitted [lrange $model 2 3] {
                lappend report [format "sink     %-8s %5s C  code %2d  %5.2f V  VSS + %4.2f V  transistors %9.4f uA  model %9.4f uA  %+8.2f %%" \
                    $corner $temp $code $vdd $volts [expr {$measured * 1e6}] [expr {$fitted * 1e6}] \
                    [expr {100 * ($fitted / $measured - 1)}]]
            }
        }

        # Model alone from 0 V: output 1 at 0 V, output 2 held at 1.98 V so
        # that it sits above the rail for most of the sweep, sink 1 at 0 V
        # and sink 2 at 1.98 V. Each sink's ammeter reads the current into
        # its pin, so a reversed sink shows as a negative lowest current.
        set lines [list "shim-bias model supply sweep" {*}$model_includes \
            "vsup vdd 0 dc 0" "ren vdd en 1k" "vcode code 0 dc 0"]
        foreach bit {4 3 2 1 0} {
            set weight [expr {1 << $bit}]
            lappend lines "btrim$bit trim$bit 0 v = v(vdd) * (floor(v(code)/$weight) - 2*floor(v(code)/[expr {2 * $weight}]))"
        }
        lappend lines $model_dut "vm1 out1 0 0" "vm2 out2 0 dc 1.98" "xload3 out3 0 shim_load" "vm4 out4 vdd 0" \
            "vms1 0 snk1 0" "vset_snk2 set_snk2 0 dc 1.98" "vms2 set_snk2 snk2 0" \
            "xload_snk3 vdd snk3 shim_sink_load" "xload_snk4 vdd snk4 shim_sink_load" \
            ".control" {*}$prelude "option temp = $temp" "set wr_singlescale" "set wr_vecnames"
        set files {}
        foreach code $check_sweep_codes {
            set file [file join $folder sweep_$code.txt]
            lappend lines "alter vcode dc = $code" "dc vsup 0 1.98 0.01" \
                "wrdata $file i(vm1) i(vm2) i(vm4) i(vms1) i(vms2)"
            lappend files $code $file
        }
        lappend lines ".endc" ".end"
        shim::ngspice::run $folder sweep [join $lines \n] {}
        foreach {code file} $files {
            set rows [lrange [split [string trim [shim::ngspice::read_text $file]] \n] 1 end]
            set lowest {}
            set at {}
            foreach row $rows {
                set fields [regexp -all -inline {\S+} $row]
                if {[llength $fields] != 6} {
                    error "$file: expected supply and five currents, got '$row'"
                }
                lassign $fields vdd out1 out2 out4 sink1 sink2
                foreach value [list $out1 $out2 $out4 $sink1 $sink2] \
                        pin {"output 1" "output 2" "output 4" "sink 1" "sink 2"} {
                    if {![shim::ngspice::is_number $value]} {
                        error "$file: $pin '$value' is not a number"
                    }
                    if {$lowest eq "" || $value < [lindex $lowest 0]} {
                        set lowest [list $value $pin $vdd]
                    }
                }
                foreach mark {0.0 0.5 1.0 1.3 1.62} {
                    if {abs($vdd - $mark) < 1e-6} {
                        dict set at $mark $out1
                    }
                }
            }
            lappend report [format "sweep    %-8s %5s C  code %2d  lowest %.3g A (%s at %.2f V)  output 1 at 0 V %.3g A, 0.5 V %.3g A, 1.0 V %.3g A, 1.3 V %.3g A, 1.62 V %.3g A" \
                $corner $temp $code {*}$lowest [dict get $at 0.0] [dict get $at 0.5] [dict get $at 1.0] \
                [dict get $at 1.3] [dict get $at 1.62]]
        }

        # Model transient of the code changes 29 to 16 and 31 to 0 on 100 ns
        # edges through 1 kOhm, outputs on loads. The run fails on a
        # timestep too small like every other.
        set windows {{29 1.8 0 0 0 0} {16 1.8 0 0 0 0} {31 1.8 0 0 0 0} {0 1.8 0 0 0 0}}
        set models [check_run $folder steps_model $model_includes $model_dut $windows 0 $temp $prelude]
        lappend report [format "steps    %-8s %5s C  codes 29, 16, 31, 0: %s uA, no transient errors" \
            $corner $temp [join [lmap row $models {format %.4f [expr {[lindex $row 0] * 1e6}]}] ", "]]
    }

    set channel [open [file join $out_folder checks.txt] w]
    puts $channel "# model against transistors beyond the fit, generated by scripts/grid.tcl --checks"
    puts $channel "# from [file normalize $fit_folder]"
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
}

try {
    if {[lindex $argv 0] eq "--checks"} {
        if {[llength $argv] != 3} {
            error "usage: tclsh scripts/grid.tcl --checks FIT_FOLDER OUT_FOLDER"
        }
        run_checks [lindex $argv 1] [lindex $argv 2]
        exit 0
    }
    lassign $argv fit_folder out_folder
    if {$fit_folder eq "" || $out_folder eq ""} {
        error "usage: tclsh scripts/grid.tcl FIT_FOLDER OUT_FOLDER"
    }
    lassign [prepare $fit_folder $out_folder] cards out_folder osdi

    set table   [list [format "%-8s %-5s %5s %5s %4s %6s %12s" corner pin temp vdd code vout current_ua]]
    set summary [list [format "%-8s %-5s %4s %12s %12s %12s %12s %12s" corner pin code \
        low_ua high_ua trimmed_pct compliance_pct line_pct]]
    set names   {out1 "output 1" snk1 "sink 1"}

    foreach card $cards {
        set corner [string range [file rootname [file tail $card]] 10 end]
        set folder [file join $out_folder $corner]
        file mkdir $folder
        lassign [grid_deck [file normalize $card] $osdi $folder] deck files
        shim::ngspice::run $folder grid $deck {}

        # current of each pin at each temperature, supply, code and pin voltage
        set grid [dict create]
        foreach entry $files {
            lassign $entry pin temp vdd file
            foreach row [read_rows $file] {
                lassign $row vout code current
                set code [expr {round($code)}]
                set vout [format %.2f $vout]
                set current [shim::model::current $current \
                    "[dict get $names $pin] at $corner, $temp C, $vdd V, code $code, $vout V"]
                dict set grid $pin $temp $vdd $code $vout $current
                lappend table [format "%-8s %-5s %5s %5s %4d %6s %12.5f" $corner $pin $temp $vdd $code $vout \
                    [expr {$current * 1e6}]]
            }
        }

        # trim at 27 C and 1.8 V with output 1 at 0.9 V, as the trim procedure does
        set sweep {}
        for {set code 0} {$code < 32} {incr code} {
            lappend sweep [list $code [dict get $grid out1 $trim_temp $trim_vdd $code 0.90]]
        }
        set chosen [shim::trim::pick $sweep $target]

        dict for {pin by_temp} $grid {

            # trimmed spread over every temperature, supply and pin voltage
            set values {}
            dict for {temp by_vdd} $by_temp {
                dict for {vdd by_code} $by_vdd {
                    dict for {vout current} [dict get $by_code $chosen] {
                        lappend values $current
                    }
                }
            }
            set low  [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set trimmed [expr {100 * max($high / $target - 1, 1 - $low / $target)}]

            # compliance against the value at VDD/2, and line at a fixed code
            set compliance 0.0
            set line 0.0
            dict for {temp by_vdd} $by_temp {
                for {set code 0} {$code < 32} {incr code} {
                    set at_supply {}
                    dict for {vdd by_code} $by_vdd {
                        set currents [dict get $by_code $code]
                        set middle [dict get $currents [format %.2f [expr {round($vdd / 2 / $vout_step) * $vout_step}]]]
                        dict for {vout current} $currents {
                            set compliance [expr {max($compliance, 100 * abs($current / $middle - 1))}]
                        }
                        lappend at_supply [dict get $currents 0.90]
                    }
                    set reference [dict get $by_vdd $trim_vdd $code 0.90]
                    foreach current $at_supply {
                        set line [expr {max($line, 100 * abs($current / $reference - 1))}]
                    }
                }
            }
            lappend summary [format "%-8s %-5s %4d %12.4f %12.4f %12.4f %12.4f %12.4f" $corner $pin $chosen \
                [expr {$low * 1e6}] [expr {$high * 1e6}] $trimmed $compliance $line]
        }
    }

    set channel [open [file join $out_folder grid.txt] w]
    puts $channel "# output 1 and sink 1 of the fitted model over the full grid, generated by scripts/grid.tcl"
    puts $channel [join $table \n]
    close $channel
    set channel [open [file join $out_folder summary.txt] w]
    puts $channel "# fitted model, generated by scripts/grid.tcl from [file normalize $fit_folder]"
    puts $channel "# trimmed at 27 C and 1.8 V, spread over -40 C to 105 C, 1.62 V to 1.98 V"
    puts $channel "# and the pin's window (0.2 V to VDD - 0.6 V for output 1, 0.35 V to"
    puts $channel "# VDD - 0.2 V for sink 1), compliance and line over every code"
    puts $channel [join $summary \n]
    close $channel
    puts [join $summary \n]

} on error {message} {
    puts stderr "grid: $message"
    exit 1
}
