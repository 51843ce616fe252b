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
# output 1 voltage and trim code, and the trim pins follow the supply.
proc grid_deck {card osdi folder} {
    global temps supplies vout_low vout_step headroom
    set lines [list "shim-bias model grid" ".include $card" \
        "vsup vdd 0 dc 1.8" "ren vdd en 1k" "vcode code 0 dc 0"]
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines "btrim$bit trim$bit 0 v = v(vdd) * (floor(v(code)/$weight) - 2*floor(v(code)/[expr {2 * $weight}]))"
    }
    lappend lines \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 rc1 rc2 [dict get [shim::model::read_card $card] name]" \
        "vo1 out1 0 dc 0.9" "vo2 out2 0 dc 0.9" "vo3 out3 0 dc 0.9" "vo4 out4 0 dc 0.9" \
        "vrc1 rc1 0 dc 0.9" "vrc2 rc2 0 dc 0.9" \
        ".control" "pre_osdi $osdi" "set wr_singlescale" "set wr_vecnames"
    set files {}
    foreach temp $temps {
        foreach vdd $supplies {
            set top [expr {$vdd - $headroom + 1e-9}]
            set file [file join $folder [format "grid_%s_%s.txt" $temp $vdd]]
            lappend lines "option temp = $temp" "alter vsup dc = $vdd" \
                "dc vo1 $vout_low [seconds $top] $vout_step vcode 0 31 1" \
                "wrdata $file v(code) i(vo1)"
            lappend files [list $temp $vdd $file]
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
set check_sweep_codes {0 16 31}
set check_window      16e-6
set check_ramp        6e-6
set check_edge        100e-9

# Windows of code, supply and output 1 and 2 voltages, held by sources; the
# trim pins follow the supply through 1 kOhm. Returns the sources and the
# window ends.
proc check_sources {windows} {
    global check_window check_ramp check_edge
    set supply {0 0 1e-6 0}
    set first [lindex $windows 0]
    lappend supply [seconds $check_ramp] [lindex $first 1]
    foreach name {out1 out2} index {2 3} {
        set level($name) [list 0 0 1e-6 0 [seconds $check_ramp] [lindex $first $index]]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set bits($bit) [list 0 [expr {([lindex $first 0] >> $bit) & 1}]]
    }
    set time $check_ramp
    set ends {}
    foreach window $windows previous [concat [list $first] [lrange $windows 0 end-1]] {
        lassign $window code vdd out1 out2
        set rise [expr {$time + $check_edge}]
        if {$time > $check_ramp} {
            lappend supply [seconds $time] [lindex $previous 1] [seconds $rise] $vdd
            lappend level(out1) [seconds $time] [lindex $previous 2] [seconds $rise] $out1
            lappend level(out2) [seconds $time] [lindex $previous 3] [seconds $rise] $out2
            for {set bit 0} {$bit < 5} {incr bit} {
                lappend bits($bit) [seconds $time] [expr {([lindex $previous 0] >> $bit) & 1}] \
                    [seconds $rise] [expr {($code >> $bit) & 1}]
            }
        }
        set time [expr {$time + $check_window}]
        lappend ends $time
    }
    set lines [list "vsup vdd 0 pwl($supply)" "ren vdd en 1k" \
        "vset1 set1 0 pwl($level(out1))" "vset2 set2 0 pwl($level(out2))"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "vbit$bit bit$bit 0 pwl($bits($bit))" \
            "btrim$bit tbus$bit 0 v = v(vdd) * v(bit$bit)" "rtrim$bit tbus$bit trim$bit 1k"
    }
    return [list [join $lines \n] $ends]
}

# One transient of the transistors or the model over the windows, with
# outputs 1 and 2 on ammeters to their sources or loads and 3 and 4 on
# loads. Returns output 1 and 2 at the end of each window.
proc check_run {folder name includes dut windows sourced temp {prelude {}}} {
    lassign [check_sources $windows] sources ends
    set lines [list "shim-bias model check $name" {*}$includes $sources $dut]
    foreach meter {vm1 vm2} node {out1 out2} set {set1 set2} {
        if {$sourced} {
            lappend lines "$meter $node $set 0"
        } else {
            lappend lines "$meter $node load_$node 0" "xload_$node load_$node 0 shim_load"
        }
    }
    lappend lines "xload3 out3 0 shim_load" "xload4 out4 0 shim_load" \
        ".save i(vm1) i(vm2)" ".options method=gear" ".control" {*}$prelude \
        "option temp = $temp" "tran 20n [seconds [lindex $ends end]] 0 20n"
    set wanted {}
    set index 0
    foreach end $ends {
        foreach meter {vm1 vm2} {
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
        lappend rows [list [dict get $result vm1_$index] [dict get $result vm2_$index]]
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
    global check_headrooms check_sweep_codes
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
        # Outputs of the top level beyond IOUT4 sit on loads.
        set extra [lrange [top_outputs [file join $root spice shim_bias.spice]] 4 end]
        set transistor_dut [join [list \
            "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 [string tolower [join $extra]] shim_bias" \
            {*}[lmap pin $extra {format "xload_%s %s 0 shim_load" [string tolower $pin] [string tolower $pin]}]] \n]
        set model_dut "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 rc1 rc2 $name\nxload5 rc1 0 shim_load\nxload6 rc2 0 shim_load"

        # supply below the sign-off range, outputs on loads
        if {$corner in $check_low_corners} {
            set windows {}
            foreach code $check_low_codes {
                foreach vdd [lsort -real -decreasing $check_low_vdds] {
                    lappend windows [list $code $vdd 0 0]
                }
            }
            set transistors [check_run $folder low_transistors $transistor_includes $transistor_dut $windows 0 $temp]
            set models      [check_run $folder low_model $model_includes $model_dut $windows 0 $temp $prelude]
            foreach window $windows transistor $transistors model $models {
                lassign $window code vdd
                set measured [lindex $transistor 0]
                set fitted   [lindex $model 0]
                lappend report [format "low      %-8s %5s C  code %2d  %5.2f V               transistors %9.4f uA  model %9.4f uA  %+8.2f %%" \
                    $corner $temp $code $vdd [expr {$measured * 1e6}] [expr {$fitted * 1e6}] \
                    [expr {100 * ($fitted / $measured - 1)}]]
            }
        }

        # output 1 and 2 near the rail
        set windows {}
        foreach code $check_knee_codes {
            foreach vdd $check_knee_vdds {
                lassign $check_headrooms first second
                lappend windows [list $code $vdd [expr {$vdd - $first}] [expr {$vdd - $second}]]
            }
        }
        set transistors [check_run $folder knee_transistors $transistor_includes $transistor_dut $windows 1 $temp]
        set models      [check_run $folder knee_model $model_includes $model_dut $windows 1 $temp $prelude]
        foreach window $windows transistor $transistors model $models {
            lassign $window code vdd
            foreach headroom $check_headrooms measured $transistor fitted $model {
                lappend report [format "knee     %-8s %5s C  code %2d  %5.2f V  VDD - %4.2f V  transistors %9.4f uA  model %9.4f uA  %+8.2f %%" \
                    $corner $temp $code $vdd $headroom [expr {$measured * 1e6}] [expr {$fitted * 1e6}] \
                    [expr {100 * ($fitted / $measured - 1)}]]
            }
        }

        # Model alone from 0 V: output 1 at 0 V, output 2 held at 1.98 V so
        # that it sits above the rail for most of the sweep.
        set lines [list "shim-bias model supply sweep" {*}$model_includes \
            "vsup vdd 0 dc 0" "ren vdd en 1k" "vcode code 0 dc 0"]
        foreach bit {4 3 2 1 0} {
            set weight [expr {1 << $bit}]
            lappend lines "btrim$bit trim$bit 0 v = v(vdd) * (floor(v(code)/$weight) - 2*floor(v(code)/[expr {2 * $weight}]))"
        }
        lappend lines $model_dut "vm1 out1 0 0" "vm2 out2 0 dc 1.98" "xload3 out3 0 shim_load" "vm4 out4 vdd 0" \
            ".control" {*}$prelude "option temp = $temp" "set wr_singlescale" "set wr_vecnames"
        set files {}
        foreach code $check_sweep_codes {
            set file [file join $folder sweep_$code.txt]
            lappend lines "alter vcode dc = $code" "dc vsup 0 1.98 0.01" "wrdata $file i(vm1) i(vm2) i(vm4)"
            lappend files $code $file
        }
        lappend lines ".endc" ".end"
        shim::ngspice::run $folder sweep [join $lines \n] {}
        foreach {code file} $files {
            set rows [lrange [split [string trim [shim::ngspice::read_text $file]] \n] 1 end]
            set lowest {}
            set at {}
            foreach row $rows {
                lassign [regexp -all -inline {\S+} $row] vdd out1 out2 out4
                foreach value [list $out1 $out2 $out4] pin {1 2 4} {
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
            lappend report [format "sweep    %-8s %5s C  code %2d  lowest %.3g A (output %d at %.2f V)  output 1 at 0 V %.3g A, 0.5 V %.3g A, 1.0 V %.3g A, 1.3 V %.3g A, 1.62 V %.3g A" \
                $corner $temp $code {*}$lowest [dict get $at 0.0] [dict get $at 0.5] [dict get $at 1.0] \
                [dict get $at 1.3] [dict get $at 1.62]]
        }

        # Model transient of the code changes 29 to 16 and 31 to 0 on 100 ns
        # edges through 1 kOhm, outputs on loads. The run fails on a
        # timestep too small like every other.
        set windows {{29 1.8 0 0} {16 1.8 0 0} {31 1.8 0 0} {0 1.8 0 0}}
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

    set table   [list [format "%-8s %5s %5s %4s %6s %12s" corner temp vdd code vout iout1_ua]]
    set summary [list [format "%-8s %4s %12s %12s %12s %12s %12s" corner code \
        low_ua high_ua trimmed_pct compliance_pct line_pct]]

    foreach card $cards {
        set corner [string range [file rootname [file tail $card]] 10 end]
        set folder [file join $out_folder $corner]
        file mkdir $folder
        lassign [grid_deck [file normalize $card] $osdi $folder] deck files
        shim::ngspice::run $folder grid $deck {}

        # current at each temperature, supply, code and output voltage
        set grid [dict create]
        foreach entry $files {
            lassign $entry temp vdd file
            foreach row [read_rows $file] {
                lassign $row vout code current
                set code [expr {round($code)}]
                set vout [format %.2f $vout]
                set current [shim::model::current $current \
                    "output 1 at $corner, $temp C, $vdd V, code $code, $vout V"]
                dict set grid $temp $vdd $code $vout $current
                lappend table [format "%-8s %5s %5s %4d %6s %12.5f" $corner $temp $vdd $code $vout \
                    [expr {$current * 1e6}]]
            }
        }

        # trim at 27 C and 1.8 V with output 1 at 0.9 V, as the trim procedure does
        set sweep {}
        for {set code 0} {$code < 32} {incr code} {
            lappend sweep [list $code [dict get $grid $trim_temp $trim_vdd $code 0.90]]
        }
        set chosen [shim::trim::pick $sweep $target]

        # trimmed spread over every temperature, supply and output voltage
        set values {}
        dict for {temp by_vdd} $grid {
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
        dict for {temp by_vdd} $grid {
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
        lappend summary [format "%-8s %4d %12.4f %12.4f %12.4f %12.4f %12.4f" $corner $chosen \
            [expr {$low * 1e6}] [expr {$high * 1e6}] $trimmed $compliance $line]
    }

    set channel [open [file join $out_folder grid.txt] w]
    puts $channel "# output 1 of the fitted model over the full grid, generated by scripts/grid.tcl"
    puts $channel [join $table \n]
    close $channel
    set channel [open [file join $out_folder summary.txt] w]
    puts $channel "# fitted model, generated by scripts/grid.tcl from [file normalize $fit_folder]"
    puts $channel "# trimmed at 27 C and 1.8 V, spread over -40 C to 105 C, 1.62 V to 1.98 V and"
    puts $channel "# output voltage 0.2 V to VDD - 0.6 V; compliance and line over every code"
    puts $channel [join $summary \n]
    close $channel
    puts [join $summary \n]

} on error {message} {
    puts stderr "grid: $message"
    exit 1
}
