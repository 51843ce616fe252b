# ----------------------------------------------------------------------------
# grid.tcl    Full grid of the fitted model at every corner
# ----------------------------------------------------------------------------

# Usage: tclsh scripts/grid.tcl FIT_FOLDER OUT_FOLDER
# FIT_FOLDER holds one folder per corner from the model bench, each with its
# model card shim_bias_CORNER.lib.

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
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 [dict get [shim::model::read_card $card] name]" \
        "vo1 out1 0 dc 0.9" "vo2 out2 0 dc 0.9" "vo3 out3 0 dc 0.9" "vo4 out4 0 dc 0.9" \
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

try {
    lassign $argv fit_folder out_folder
    if {$fit_folder eq "" || $out_folder eq ""} {
        error "usage: tclsh scripts/grid.tcl FIT_FOLDER OUT_FOLDER"
    }
    set cards [lsort [glob -nocomplain -directory $fit_folder */shim_bias_*.lib]]
    if {[llength $cards] == 0} {
        error "no model card in $fit_folder"
    }
    file mkdir $out_folder
    set out_folder [file normalize $out_folder]
    set osdi [file join $out_folder shim_bias.osdi]
    exec openvaf [file join $root model shim_bias.va] -o $osdi 2>@1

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
