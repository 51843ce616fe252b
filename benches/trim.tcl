# ----------------------------------------------------------------------------
# trim.tcl    Trim at 27 C, then output error at corner
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ngspice.tcl]
namespace import shim::ngspice::require_env shim::ngspice::read_text shim::ngspice::analysis_temp
source [file join $root scripts trim.tcl]

# ============================================================================
# Bench settings
# ============================================================================

set target        10e-6
set sweep_vdd     1.8
set sweep_temp    27
set ramp_end      6e-6
set first_window  30e-6
set code_window   8e-6
set average       2e-6
set settle        5e-6
set final_stop    40e-6
set step          20n
set leaf_cells    {shim_startup shim_core shim_cascode shim_outbank shim_rcbank shim_sinkbank}
set outputs       {{IOUT1 vm1} {IOUT2 vm2} {IOUT3 vm3} {IOUT4 vm4} {IRC1 vmr1} {IRC2 vmr2}
                   {ISNK1 vms1} {ISNK2 vms2} {ISNK3 vms3} {ISNK4 vms4}}
set ammeters      [lmap output $outputs {format i(%s) [lindex $output 1]}]
set codes         $shim::trim::codes

# ============================================================================
# Helpers
# ============================================================================

proc seconds {value} {
    format %.6g $value
}

proc fail_figure {code reason} {
    if {$code ne ""} {
        puts "code = $code"
    }
    puts "error_pct = $shim::trim::failing_pct"
    puts stderr "trim: no trimmed figure, $reason"
    exit 0
}

# Both decks ramp the supply to the given level, set the trim pins, load
# every output and run one transient before their control lines. They
# integrate with Gear, because trapezoidal integration rings on the output
# loads and reads as an output that never settles.
proc deck {title preamble level trim stop control} {
    global ramp_end step root ammeters
    join [list \
        $title \
        $preamble \
        "" \
        "* supply and enable" \
        "vsup vramp 0 pwl(0 0 1u 0 [seconds $ramp_end] $level)" \
        "rsup vramp vdd 1" \
        "ren vramp en 1k" \
        "" \
        "* trim bus" \
        $trim \
        "" \
        "* reference and loads" \
        "xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 out1 out2 out3 out4 irc1 irc2" \
        "+ isnk1 isnk2 isnk3 isnk4 shim_bias" \
        ".include [file join $root benches outputs.spice]" \
        ".include [file join $root benches regulated.spice]" \
        ".include [file join $root benches sinks.spice]" \
        "" \
        ".save [join $ammeters]" \
        ".options method=gear klu" \
        ".control" \
        "tran $step [seconds $stop] 0 $step" \
        $control \
        ".endc" \
        ".end"] \n
}

try {

    # ========================================================================
    # Inputs
    # ========================================================================

    set header  [require_env SIGNOFF_HEADER]
    set netlist [require_env SIGNOFF_NETLIST]
    set folder  [require_env SIGNOFF_DIR]
    set corner  [require_env SIGNOFF_CORNER]
    set vdd     [require_env SIGNOFF_VDD]
    set temp    [require_env SIGNOFF_TEMP]
    set top     [file join $root spice shim_bias.spice]

    foreach path [list $header $netlist $top] {
        if {![file exists $path]} {
            error "missing input file $path"
        }
    }

    # The bench simulates the whole reference, so every leaf block must come
    # from the netlist that sign-off supplies and never from elsewhere.
    set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [read_text $netlist]]
    set defined [lmap {whole name} $defined {string tolower $name}]
    set absent  [lmap cell $leaf_cells {if {$cell in $defined} continue; set cell}]
    if {[llength $absent]} {
        error "$netlist does not define [join $absent {, }]"
    }

    # The final run takes its supply from the header, so it must be the corner's.
    set header_text [read_text $header]
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $header_text -> header_vdd]} {
        error "$header sets no vdd"
    }
    if {![shim::ngspice::is_number $header_vdd] || ![shim::ngspice::is_number $vdd]
            || abs($header_vdd - $vdd) > 1e-9} {
        error "$header sets vdd to $header_vdd, not the corner's $vdd"
    }

    set includes [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $top" \
        ".include [file join $root benches load.spice]"] \n]

    # ========================================================================
    # Code sweep at 27 C and 1.8 V
    # ========================================================================

    # The trim bus counts up from code 0, one code a window. Bit i first rises
    # when code 2^i starts and toggles every 2^i windows after that.
    set window_end {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend window_end [expr {$ramp_end + $first_window + $code * $code_window}]
    }
    set sweep_stop [lindex $window_end end]

    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set span  [expr {(1 << $bit) * $code_window}]
        set delay [expr {$ramp_end + $first_window + ((1 << $bit) - 1) * $code_window}]
        lappend bits [format "vbit%d b%d 0 pulse(0 {vsweep} %s 1n 1n %s %s)" \
            $bit $bit [seconds $delay] [seconds [expr {$span - 1e-9}]] [seconds [expr {2 * $span}]]]
        lappend bits "rbit$bit b$bit trim$bit 1k"
    }

    set measures {}
    set wanted   {}
    for {set code 0} {$code < $codes} {incr code} {
        set end [lindex $window_end $code]
        lappend measures [format "meas tran mlate%d avg imean from=%s to=%s" \
            $code [seconds [expr {$end - $average}]] [seconds $end]]
        lappend measures [format "meas tran mearly%d avg imean from=%s to=%s" \
            $code [seconds [expr {$end - 2 * $average}]] [seconds [expr {$end - $average}]]]
        lappend measures "echo \"iout_c$code = \$&mlate$code\""
        lappend measures "echo \"early_c$code = \$&mearly$code\""
        lappend wanted iout_c$code early_c$code
    }

    set sweep_deck [deck "shim-bias trim code sweep" [join [list \
        $includes \
        "" \
        "* sweep conditions, apart from the corner's own supply and temperature" \
        ".temp $sweep_temp" \
        ".param vsweep=$sweep_vdd"] \n] \
        {vsweep} [join $bits \n] $sweep_stop [join [list \
        "let imean = ([join $ammeters { + }]) / [llength $ammeters]" \
        {*}$measures] \n]]

    set started [clock milliseconds]
    set result [shim::ngspice::run $folder sweep $sweep_deck $wanted]
    set sweep_temp_run [analysis_temp [file join $folder sweep.log]]
    if {abs($sweep_temp_run - $sweep_temp) > 1e-6} {
        error "code sweep ran at $sweep_temp_run C, not $sweep_temp C"
    }

    set sweep   {}
    set earlier {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend sweep   [list $code [dict get $result iout_c$code]]
        lappend earlier [list $code [dict get $result early_c$code]]
    }

    set dead {}
    foreach row $sweep previous $earlier {
        if {[lindex $row 1] <= 0 || [lindex $previous 1] <= 0} {
            lappend dead [lindex $row 0]
        }
    }
    if {[llength $dead]} {
        fail_figure {} "the code sweep carries no current at code [join $dead {, }]"
    }

    set sweep_file [file join $folder sweep.txt]
    shim::trim::write_sweep $sweep_file $sweep [join [list \
        "trim code sweep of shim_bias, corner $corner" \
        "$sweep_temp C, $sweep_vdd V, mean of [llength $outputs] outputs"] \n]

    set unsettled [shim::trim::unsettled $sweep $earlier]
    if {[llength $unsettled]} {
        set currents [lmap row $sweep {expr {[lindex $row 1] * 1e6}}]
        fail_figure {} [format "the code sweep, from %.4g uA to %.4g uA, still moves by more than %s %% at code %s" \
            [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents] \
            $shim::trim::settle_pct [join $unsettled {, }]]
    }

    # ========================================================================
    # Chosen code
    # ========================================================================

    # A part that cannot be trimmed gets the failing figure, while a sweep
    # file that cannot be read stops the bench.
    try {
        set chosen [shim::trim::pick_file $sweep_file $target]
    } trap {SHIM TRIM} {message} {
        fail_figure {} $message
    }

    # ========================================================================
    # Outputs at the corner's supply
    # ========================================================================

    set measures {}
    set wanted   {}
    foreach output $outputs {
        lassign $output name meter
        set key [string tolower $name]
        lappend measures [format "meas tran mavg_%s avg i(%s) from=%s to=%s" \
            $key $meter [seconds [expr {$final_stop - $average}]] [seconds $final_stop]]
        lappend measures [format "meas tran mswing_%s pp i(%s) from=%s to=%s" \
            $key $meter [seconds [expr {$final_stop - $settle}]] [seconds $final_stop]]
        lappend measures "echo \"current_$key = \$&mavg_$key\""
        lappend measures "echo \"swing_$key = \$&mswing_$key\""
        lappend wanted current_$key swing_$key
    }

    set final_deck [deck "shim-bias outputs at the chosen trim code" $includes \
        {vdd} [join [list \
        ".include [file join $root benches trim_bus.spice]" \
        ".param code = $chosen"] \n] $final_stop [join $measures \n]]

    set result [shim::ngspice::run $folder final $final_deck $wanted]
    set final_temp_run [analysis_temp [file join $folder final.log]]
    if {abs($final_temp_run - $temp) > 1e-6} {
        error "final run at $final_temp_run C, not at the corner's $temp C"
    }
    puts stderr [format "trim: %.1f s for both runs" \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # ========================================================================
    # Figure
    # ========================================================================

    if {$final_stop - $ramp_end < 30e-6} {
        error "final run ends less than 30 us after the supply ramp"
    }

    set measured {}
    set names    {}
    foreach output $outputs {
        set key [string tolower [lindex $output 0]]
        lappend measured [list [dict get $result current_$key] [dict get $result swing_$key]]
        lappend names [lindex $output 0]
    }
    set verdict [shim::trim::judge $measured $target $names]
    if {[llength [dict get $verdict reasons]]} {
        fail_figure $chosen [join [dict get $verdict reasons] {, }]
    }

    puts "code = $chosen"
    foreach output $outputs {
        set key [string tolower [lindex $output 0]]
        puts [format "%s_ua = %.4f" $key [expr {[dict get $result current_$key] * 1e6}]]
    }
    puts [format "error_pct = %.4f" [dict get $verdict error_pct]]

} on error {message} {
    puts stderr "trim: $message"
    exit 1
}
