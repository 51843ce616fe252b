# ----------------------------------------------------------------------------
# plots.tcl    Datasheet plots from sign-off simulations
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts ngspice.tcl]
namespace import shim::ngspice::read_text shim::ngspice::is_number

# ============================================================================
# Settings
# ============================================================================

set work        build/plots
set pictures    doc/plots
set reference   signoff/shim_bias.toml
set limits      signoff/shim_bias.limits.toml
set config      $work/plots.toml
set jobs        2
set samples     40
set target      10.0
set default     16
set trim_band   4.0
set spread_max  1.5
set window_low  0.2
set window_top  0.6
set dip         1.07
set wide        {tt ss_cold ff_hot}
set ramps       {tt ss_cold}
set dipped      ss_cold
set drawn       {shim_startup shim_core shim_cascode}

set colours {
    tt      #202020
    ss_cold #1f5fbf
    ff_hot  #c0392b
    sf_cold #8e44ad
    fs_hot  #e67e00
}

# With -replot the simulations are skipped and the plots are drawn again
# from the runs that an earlier call left in build/plots.
set replot 0
foreach argument $argv {
    switch -- $argument {
        -replot { set replot 1 }
        default {
            puts stderr "usage: tclsh scripts/plots.tcl ?-replot?"
            exit 2
        }
    }
}

# ============================================================================
# Files and numbers
# ============================================================================

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc numbers {values} {
    join [lmap value $values {format %.6g $value}] " "
}

# Rows of numbers from a wrdata file, whose first line holds vector names
proc read_columns {path count} {
    if {![file exists $path]} {
        error "no curve in $path: the deck wrote none, so the reference did not run"
    }
    set rows {}
    set lineno 0
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            error "$path, row $lineno: [llength $line] columns, not $count"
        }
        foreach value $line {
            if {![is_number $value]} {
                error "$path, row $lineno: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 10} {
        error "$path holds only [llength $rows] rows"
    }
    return $rows
}

proc write_data {name header rows} {
    global work
    set path [file join $work data $name.dat]
    set lines [list "# $header"]
    foreach row $rows {
        lappend lines [numbers $row]
    }
    write_text $path "[join $lines \n]\n"
    return $path
}

# Largest output current, columns 2 and up, between two times
proc peak {rows from to} {
    set largest 0.0
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            set largest [tcl::mathfunc::max $largest {*}[lrange $row 2 end]]
        }
    }
    return $largest
}

proc value_at {rows x} {
    foreach row $rows {
        if {abs([lindex $row 0] - $x) < 1e-9} {
            return [lindex $row 1]
        }
    }
    error "no point at $x"
}

# ============================================================================
# Configuration of the plot decks
# ============================================================================

# The corners are copied line by line from the locked limits, so that every
# curve runs at the corners that sign-off uses.
proc corner_blocks {path} {
    set blocks {}
    set block  {}
    foreach line [split [read_text $path] \n] {
        set trimmed [string trim $line]
        if {[string match {\[*} $trimmed]} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block [expr {$trimmed eq {[[corner]]} ? [list $trimmed] : {}}]
        } elseif {[llength $block] && $trimmed ne "" && ![string match #* $trimmed]} {
            lappend block $trimmed
        }
    }
    if {[llength $block]} {
        lappend blocks $block
    }
    if {![llength $blocks]} {
        error "no corner in $path"
    }
    return $blocks
}

proc corner_names {blocks} {
    lmap block $blocks {
        if {![regexp {name\s*=\s*"([^"]+)"} [join $block \n] -> name]} {
            error "a corner without a name"
        }
        set name
    }
}

proc quoted {names} {
    format {[%s]} [join [lmap name $names {format {"%s"} $name}] ", "]
}

proc write_config {path blocks codes} {
    global wide ramps dipped dip drawn

    set lines [list \
        "# typed out by scripts/plots.tcl, edit that script instead" \
        "" \
        "kind = \"models\"" \
        "kit  = \"sky130\"" \
        "" \
        "\[models\]" \
        "no_liberty = \"a bias block has no logic, so project rows judge it\"" \
        "" \
        "\[library\]" \
        "schematic = \"build/netlist/{cell}.spice\"" \
        "bench     = \"plot_supply\"" \
        "reason    = \"a bias block has no logic, so project rows judge it\""]

    foreach cell $drawn {
        lappend lines "" "\[\[cell\]\]" "name   = \"$cell\"" "layout = \"build/layout/{cell}.gds\""
    }
    lappend lines "" "\[\[cell\]\]" "name = \"shim_outbank\""

    foreach block $blocks {
        lappend lines "" {*}$block
    }

    foreach {bench deck printed} {
        plot_output      output.sp      {}
        plot_supply      supply.sp      {}
        plot_temperature temperature.sp {}
        plot_startup     startup.sp     t90_us
        plot_brownout    brownout.sp    recovery_us
    } {
        lappend lines "" "\[\[bench\]\]" \
            [format "%-*s = \"%s\"" [expr {$printed eq "" ? 4 : 10}] name $bench] \
            [format "%-*s = \"benches/plots/%s\"" [expr {$printed eq "" ? 4 : 10}] deck $deck]
        if {$printed ne ""} {
            lappend lines "as_printed = \[\"$printed\"\]"
        }
    }

    # Every curve gets a running row, and its side figures are reported.
    set rows [list \
        plot_output_running      plot_output.iout_ua        {min 1 max 50}  uA $wide          {} \
        plot_output_deviation    plot_output.deviation_pct  {stretch true}  %  $wide          {} \
        plot_supply_running      plot_supply.iout_ua        {min 1 max 50}  uA {}             {} \
        plot_supply_deviation    plot_supply.deviation_pct  {stretch true}  %  {}             {} \
        plot_temperature_running plot_temperature.iout_ua   {min 1 max 50}  uA $wide          {} \
        plot_temperature_drift   plot_temperature.drift_pct {stretch true}  %  $wide          {} \
        plot_startup_time        plot_startup.t90_us        {max 10}        us $ramps         {} \
        plot_brownout_recovery   plot_brownout.recovery_us  {max 10}        us [list $dipped] "dip = $dip" \
        plot_brownout_dip        plot_brownout.dip_v        {stretch true}  V  [list $dipped] "dip = $dip"]
    foreach {corner code} $codes {
        lappend rows plot_temperature_trimmed_$corner plot_temperature.iout_ua \
            {min 1 max 50} uA [list $corner] "code = $code"
    }

    foreach {name figure bounds unit corners at} $rows {
        lappend lines "" "\[\[spec\]\]" "name    = \"$name\"" "figure  = \"$figure\""
        foreach {key value} $bounds {
            lappend lines [format "%-7s = %s" $key $value]
        }
        lappend lines "unit    = \"$unit\""
        if {[llength $corners]} {
            lappend lines "corners = [quoted $corners]" \
                "reason  = \"the plot shows these corners only\""
        }
        if {$at ne ""} {
            lappend lines "at      = {$at}"
        }
    }

    write_text $path "[join $lines \n]\n"
}

# ============================================================================
# Sign-off runs
# ============================================================================

# signoff sim leaves its runs in the folder it is given, and a run that
# cannot be made must stop the plots.
proc signoff_sim {name arguments} {
    global work jobs
    set out [file join $work $name]
    set log [file join $work $name.log]
    set started [clock seconds]
    if {[catch {exec signoff sim {*}$arguments -j $jobs --out $out >& $log} message]} {
        error "signoff sim $arguments failed, see $log"
    }
    puts [format "plots: %-9s %3d s, %s" $name [expr {[clock seconds] - $started}] $log]
}

# Rows of spec/values.csv as lists of row, where and value
proc values {run} {
    set path [file join $run spec values.csv]
    if {![file exists $path]} {
        error "no $path"
    }
    set result {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "cannot read '$line' in $path"
        }
        lappend result [list $row [string trim $where \"] $value]
    }
    return $result
}

proc figure {run row where} {
    foreach entry [values $run] {
        lassign $entry name place value
        if {$name eq $row && $place eq $where} {
            if {![is_number $value]} {
                error "$row at $where is '$value' in $run"
            }
            return $value
        }
    }
    error "$row at $where is not in [file join $run spec values.csv]"
}

proc run_folder {run bench where} {
    set folder [file join $run spec $bench [string map {" " _ = _} $where]]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# What the run simulated, from the cells that sign-off handed to it
proc netlist_kind {folders} {
    global drawn
    set kinds {}
    foreach folder $folders {
        set text [read_text [file join $folder cells.spice]]
        set extracted 0
        foreach cell $drawn {
            if {[regexp -line "^\\* $cell, extracted by Magic\$" $text]} {
                incr extracted
            }
        }
        if {$extracted ni [list 0 [llength $drawn]]} {
            error "only $extracted of the drawn blocks are extracted in $folder"
        }
        lappend kinds [expr {$extracted ? "extracted" : "schematic"}]
    }
    if {[llength [lsort -unique $kinds]] != 1} {
        error "the runs mix schematic and extracted blocks"
    }
    return [lindex $kinds 0]
}

# ============================================================================
# gnuplot
# ============================================================================

proc footnote {kind corners} {
    global every
    set source [dict get {
        extracted "blocks 1 to 3 extracted, output bank schematic"
        schematic "all four blocks schematic"
    } $kind]
    if {[lsort $corners] eq [lsort $every]} {
        set corners "every corner"
    } elseif {[llength $corners] > 1} {
        set corners "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
    }
    return "Generated by scripts/plots.tcl from signoff sim at $corners ($source)"
}

proc colour {corner} {
    dict get $::colours $corner
}

proc draw {name title note body} {
    global work pictures
    set title [string map {' ''} $title]
    set note  [string map {' ''} $note]
    set picture [file join $pictures $name.png]
    set script [join [list \
        "set terminal pngcairo noenhanced size 640,400 font 'DejaVu Sans,9'" \
        "set output '$picture'" \
        "set title '$title'" \
        "set grid lc rgb '#d8d8d8'" \
        "set key box opaque Left reverse samplen 2.5 spacing 1.1" \
        "set bmargin 5" \
        "set label 99 '$note' at screen 0.01, 0.025 left font ',7' tc rgb '#606060'" \
        $body] \n]
    set path [file join $work $name.gp]
    write_text $path "$script\n"
    file delete $picture
    if {[catch {exec gnuplot $path >& [file join $work $name.gp.log]}]} {
        error "gnuplot failed on $path, see $path.log"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    puts [format "plots: %-22s %3d kB" $picture [expr {([file size $picture] + 512) / 1024}]]
}

# ============================================================================
# Runs
# ============================================================================

try {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found, install the Debian package gnuplot-nox"
    }
    if {[catch {exec gnuplot -e "set terminal pngcairo" >& /dev/null}]} {
        error "this gnuplot has no pngcairo terminal"
    }

    set blocks [corner_blocks $limits]
    set every  [corner_names $blocks]
    foreach corner [concat $wide $ramps $dipped] {
        if {$corner ni $every} {
            error "corner $corner is not in $limits"
        }
    }

    # The code sweep runs at 1.8 V whatever the supply of the corner, so one
    # final run at 1.8 V is enough for each corner.
    if {!$replot} {
        file mkdir $work
        signoff_sim trim [list $reference trim --corner [join $wide ,] --at vdd=1.8]
    }

    # The trimmed curves run at the code that the trim bench picked.
    set trim_codes {}
    foreach corner $wide {
        set folder [run_folder $work/trim trim "$corner temp=27 vdd=1.8"]
        if {![regexp -line {^code = ([0-9]+)$} [read_text [file join $folder command.log]] -> code]} {
            error "no chosen code in $folder/command.log"
        }
        dict set trim_codes $corner $code
    }
    set codes {}
    foreach corner $wide {
        if {[dict get $trim_codes $corner] != $default} {
            lappend codes $corner [dict get $trim_codes $corner]
        }
    }

    if {!$replot} {
        signoff_sim mismatch [list $reference mismatch --corner tt --samples $samples]
        write_config $config $blocks $codes
        signoff_sim curves [list $config plot_output plot_supply plot_temperature plot_startup plot_brownout]
    }

    # ========================================================================
    # Trim code sweep
    # ========================================================================

    set body [list \
        "set xlabel 'Trim code'" \
        "set ylabel 'Output current (uA)'" \
        "set xrange \[-0.5:31.5\]" \
        "set xtics 0, 4, 31" \
        "set mxtics 4" \
        "set key top left" \
        [format "set object 1 rect from graph 0, first %g to graph 1, first %g fc rgb '#2e8b57' fs transparent solid 0.15 noborder behind" \
            [expr {$target * (1 - $trim_band / 100)}] [expr {$target * (1 + $trim_band / 100)}]]]
    set plots [list [format "%g with lines lc rgb '#2e8b57' dt 2 lw 1.5 title '%g uA target, %g %% band'" \
        $target $target $trim_band]]
    set folders {}
    foreach corner $wide {
        set folder [run_folder $work/trim trim "$corner temp=27 vdd=1.8"]
        lappend folders $folder
        set rows {}
        foreach line [split [read_text [file join $folder sweep.txt]] \n] {
            if {[regexp {^\s*([0-9]+)\s+(\S+)\s*$} $line -> code current]} {
                lappend rows [list $code [expr {$current * 1e6}]]
            }
        }
        set expected {}
        for {set code 0} {$code < 32} {incr code} {
            lappend expected $code
        }
        if {[lmap row $rows {lindex $row 0}] ne $expected} {
            error "$folder/sweep.txt does not hold codes 0 to 31 in order"
        }
        set data [write_data trim_$corner "trim code, output current (uA), $corner, 27 C, 1.8 V" $rows]
        set code [dict get $trim_codes $corner]
        lappend plots [format "'%s' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '%s' title '%s, trimmed to code %d'" \
            $data [colour $corner] $corner $code]
        lappend plots [format "'%s' using 1:(\$1 == %d ? \$2 : NaN) with points pt 6 ps 1.8 lc rgb '%s' notitle" \
            $data $code [colour $corner]]
        puts [format "plots: trim %-7s code 0 %.3f uA, code %d %.3f uA, code 31 %.3f uA, chosen code %d" \
            $corner [lindex $rows 0 1] $default [lindex $rows $default 1] [lindex $rows 31 1] $code]
    }
    lappend body "plot [join $plots ", \\\n     "]"
    draw trim_sweep "Output current against trim code at 27 C and 1.8 V" \
        [footnote [netlist_kind $folders] $wide] [join $body \n]

    # ========================================================================
    # Output voltage sweep
    # ========================================================================

    set body [list \
        "set xlabel 'Output voltage (V)'" \
        "set ylabel 'IOUT1 (uA)'" \
        "set xrange \[0:2\]" \
        "set yrange \[0:*\]" \
        "set key bottom left" \
        [format "set arrow from %g, graph 0 to %g, graph 1 nohead lc rgb '#606060' dt 2" $window_low $window_low]]
    set plots {}
    set folders {}
    foreach corner $wide {
        set folder [run_folder $work/curves plot_output $corner]
        lappend folders $folder
        set rows [lmap row [read_columns [file join $folder output.txt] 2] {
            list [lindex $row 0] [expr {[lindex $row 1] * 1e6}]
        }]
        set supply [lindex $rows end 0]
        set upper  [expr {$supply - $window_top}]
        set data [write_data output_$corner "output voltage (V), IOUT1 (uA), $corner" $rows]
        lappend body [format "set arrow from %g, graph 0 to %g, graph 1 nohead lc rgb '%s' dt 2" \
            $upper $upper [colour $corner]]
        set deviation [figure $work/curves plot_output_deviation $corner]
        lappend plots [format "'%s' using 1:2 with lines lw 2 lc rgb '%s' title '%s, VDD = %g V, %.3f %% in window'" \
            $data [colour $corner] $corner $supply $deviation]
        puts [format "plots: output %-7s %.3f uA at 0.2 V, %.3f uA at VDD/2, %.3f uA at VDD - 0.6 V, %.3f %% in window" \
            $corner [value_at $rows $window_low] [figure $work/curves plot_output_running $corner] \
            [value_at $rows [expr {round($upper * 100) / 100.0}]] $deviation]
    }
    lappend body [format "set label 1 'window from %g V to VDD - %g V (dashed)' at graph 0.02, graph 0.35 left font ',8'" \
        $window_low $window_top]
    lappend body "plot [join $plots ", \\\n     "]"
    draw output_sweep "IOUT1 against output voltage, code $default, other outputs loaded" \
        [footnote [netlist_kind $folders] $wide] [join $body \n]

    # ========================================================================
    # Supply sweep
    # ========================================================================

    set body [list \
        "set xlabel 'Supply voltage (V)'" \
        "set ylabel 'Output current change from 1.8 V (%)'" \
        "set xrange \[1.62:1.98\]" \
        "set xtics 1.62, 0.06, 1.98" \
        "set format x '%.2f'" \
        "set format y '%.2f'" \
        "set offsets 0, 0, graph 0.45, 0" \
        "set key top left font ',8'"]
    set plots {}
    set folders {}
    foreach corner $every {
        set folder [run_folder $work/curves plot_supply $corner]
        lappend folders $folder
        set rows [lmap row [read_columns [file join $folder supply.txt] 2] {
            list [lindex $row 0] [expr {[lindex $row 1] * 1e6}]
        }]
        set nominal [value_at $rows 1.8]
        set rows [lmap row $rows {
            lassign $row supply current
            list $supply $current [expr {($current / $nominal - 1) * 100}]
        }]
        set data [write_data supply_$corner "supply (V), mean output current (uA), change from 1.8 V (%), $corner" $rows]
        set deviation [figure $work/curves plot_supply_deviation $corner]
        lappend plots [format "'%s' using 1:3 with lines lw 2 lc rgb '%s' title '%s, %.3f uA at 1.8 V, %.3f %% from 1.62 V to 1.98 V'" \
            $data [colour $corner] $corner $nominal $deviation]
        puts [format "plots: supply %-7s %.3f uA at 1.62 V, %.3f uA at 1.8 V, %.3f uA at 1.98 V, %.3f %% over the range" \
            $corner [lindex $rows 0 1] $nominal [lindex $rows end 1] $deviation]
    }
    lappend body "plot [join $plots ", \\\n     "]"
    draw supply_sweep "Output current against supply voltage, code $default, mean of four outputs" \
        [footnote [netlist_kind $folders] $every] [join $body \n]

    # ========================================================================
    # Temperature sweep
    # ========================================================================

    set body [list \
        "set xlabel 'Temperature (C)'" \
        "set ylabel 'Output current (uA)'" \
        "set xrange \[-40:105\]" \
        "set xtics -40, 20, 105" \
        "set key top left"]
    set plots {}
    set folders {}
    set curves [lmap corner $wide {list $corner $corner $default 1}]
    set dash 2
    foreach {corner code} $codes {
        lappend curves [list $corner "$corner code=$code" $code $dash]
        incr dash 2
    }
    foreach curve $curves {
        lassign $curve corner where code dash
        set folder [run_folder $work/curves plot_temperature $where]
        lappend folders $folder
        set rows [lmap row [read_columns [file join $folder temperature.txt] 2] {
            list [lindex $row 0] [expr {[lindex $row 1] * 1e6}]
        }]
        set tag [expr {$code == $default ? $corner : "${corner}_code_$code"}]
        set data [write_data temperature_$tag "temperature (C), mean output current (uA), $where" $rows]
        set label [expr {$code == $default ? "$corner, code $default" : "$corner, trimmed code $code"}]
        lappend plots [format "'%s' using 1:2 with lines lw 2 dt %d lc rgb '%s' title '%s'" \
            $data $dash [colour $corner] $label]
        set drift [expr {$code == $default ? [format ", drift %.1f %%" [figure $work/curves plot_temperature_drift $corner]] : ""}]
        puts [format "plots: temperature %-18s %.3f uA at -40 C, %.3f uA at 25 C, %.3f uA at 105 C%s" \
            $label [value_at $rows -40] [value_at $rows 25] [value_at $rows 105] $drift]
    }
    lappend body "plot [join $plots ", \\\n     "]"
    draw temperature_sweep "Output current against temperature at the supply of each corner" \
        [footnote [netlist_kind $folders] $wide] [join $body \n]

    # ========================================================================
    # Start-up
    # ========================================================================

    set plots {}
    set folders {}
    set peaks {}
    foreach corner $ramps {
        set folder [run_folder $work/curves plot_startup $corner]
        lappend folders $folder
        set rows [lmap row [read_columns [file join $folder startup.txt] 6] {
            list [expr {[lindex $row 0] * 1e6}] [lindex $row 1] \
                {*}[lmap value [lrange $row 2 end] {expr {$value * 1e6}}]
        }]
        set data [write_data startup_$corner "time (us), supply (V), IOUT1 to IOUT4 (uA), $corner" $rows]
        set t90  [figure $work/curves plot_startup_time $corner]
        set peak [peak $rows 0 1e9]
        lappend peaks [format "%.0f uA (%s)" $peak $corner]
        lappend plots [format "'%s' using 1:2 axes x1y2 with lines lw 1.5 dt 2 lc rgb '%s' title '%s supply'" \
            $data [colour $corner] $corner]
        foreach column {3 4 5 6} {
            set title [expr {$column == 3 ? [format "title '%s IOUT1 to IOUT4, 90 %% %.2g us after ramp'" $corner $t90] : "notitle"}]
            lappend plots [format "'%s' using 1:%d with lines lw 2 lc rgb '%s' %s" \
                $data $column [colour $corner] $title]
        }
        puts [format "plots: start-up %-7s %.3f uA at 15 us, peak %.1f uA, 90 %% reached %.3f us after the 5 us ramp" \
            $corner [lindex $rows end 2] $peak $t90]
    }
    set body [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'Output current (uA)'" \
        "set y2label 'Supply (V)'" \
        "set xrange \[0:15\]" \
        "set yrange \[0:14\]" \
        "set y2range \[0:2.8\]" \
        "set ytics nomirror" \
        "set y2tics 0, 0.4, 2" \
        "set key at graph 0.98, graph 0.45 right top font ',8'" \
        "set label 1 'outputs peak off scale at [join $peaks { and }]' at first 7.2, first 13 left font ',8'" \
        "plot [join $plots ", \\\n     "]"]
    draw startup "Start-up after a 5 us supply ramp, code $default" \
        [footnote [netlist_kind $folders] $ramps] [join $body \n]

    # ========================================================================
    # Brown-out recovery
    # ========================================================================

    set where  "$dipped dip=$dip"
    set folder [run_folder $work/curves plot_brownout $where]
    set rows [lmap row [read_columns [file join $folder brownout.txt] 6] {
        list [expr {[lindex $row 0] * 1e6}] [lindex $row 1] \
            {*}[lmap value [lrange $row 2 end] {expr {$value * 1e6}}]
    }]
    set data [write_data brownout_$dipped "time (us), supply (V), IOUT1 to IOUT4 (uA), $where" $rows]
    set recovery [figure $work/curves plot_brownout_recovery $where]
    set bottom   [figure $work/curves plot_brownout_dip $where]
    set first    [peak $rows 0 20]
    set return   [peak $rows 41 1e9]
    set plots [list [format "'%s' using 1:2 axes x1y2 with lines lw 1.5 dt 2 lc rgb '#606060' title 'supply, dip to %.2f V'" \
        $data $bottom]]
    foreach column {3 4 5 6} {
        set title [expr {$column == 3 ? [format "title 'IOUT1 to IOUT4, 90 %% %.2f us after the dip'" $recovery] : "notitle"}]
        lappend plots [format "'%s' using 1:%d with lines lw 2 lc rgb '%s' %s" \
            $data $column [colour $dipped] $title]
    }
    set peak_note [expr {$return > 14 ? [format ", %.0f uA after the dip" $return] : ""}]
    set body [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'Output current (uA)'" \
        "set y2label 'Supply (V)'" \
        "set xrange \[0:60\]" \
        "set yrange \[0:14\]" \
        "set y2range \[0:2.8\]" \
        "set ytics nomirror" \
        "set y2tics 0, 0.4, 2" \
        "set key at graph 0.5, graph 0.3 center top font ',8'" \
        [format "set label 1 'outputs peak off scale at %.0f uA in start-up%s' at first 7, first 13 left font ',8'" $first $peak_note] \
        "plot [join $plots ", \\\n     "]"]
    foreach row $rows {
        if {[lindex $row 0] <= 20.0} {
            set before [lindex $row 2]
        }
    }
    set least [tcl::mathfunc::min {*}[lmap row $rows {
        expr {[lindex $row 0] > 21 && [lindex $row 0] < 41 ? [lindex $row 2] : 1e9}
    }]]
    puts [format "plots: brown-out %s %.3f uA before the dip, %.4f uA at least in the dip, %.3f uA at 60 us, dip %.3f V, peak %.1f uA after it, 90 %% %.3f us after the dip" \
        $dipped $before $least [lindex $rows end 2] $bottom $return $recovery]
    draw brownout "Recovery from a 20 us supply dip at $dipped, code $default" \
        [footnote [netlist_kind [list $folder]] [list $dipped]] [join $body \n]

    # ========================================================================
    # Mismatch spread
    # ========================================================================

    set spreads {}
    set folders {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [run_folder $work/mismatch mismatch "tt sample $sample"]
        lappend folders $folder
        set found [regexp -all -inline -line {^spread_pct = (\S+)$} [read_text [file join $folder run.log]]]
        if {[llength $found] != 2 || ![is_number [lindex $found 1]]} {
            error "no single spread figure in $folder/run.log"
        }
        lappend spreads [lindex $found 1]
    }
    set mean [expr {[tcl::mathop::+ {*}$spreads] / $samples}]
    set sum 0.0
    foreach spread $spreads {
        set sum [expr {$sum + ($spread - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($samples - 1))}]
    set three [expr {$mean + 3 * $sigma}]
    set reported [lindex [lsort -real [lmap entry [values $work/mismatch] {lindex $entry 2}]] end]
    if {abs($reported - $three) > 0.01} {
        error [format "3 sigma of the samples is %.3f %%, but signoff reports %.3f %%" $three $reported]
    }
    set data [write_data mismatch_tt "output-to-output spread (%) of each sample, tt" \
        [lmap spread $spreads {list $spread}]]

    # axis in 0.4 % steps past the largest sample, the limit and mean + 3 sigma
    set widest [tcl::mathfunc::max $spread_max $three {*}$spreads]
    set axis_end [expr {0.4 * ceil(1.05 * $widest / 0.4)}]
    set body [list \
        "set xlabel 'Output-to-output spread (%)'" \
        "set ylabel 'Samples'" \
        "set xrange \[0:$axis_end\]" \
        "set yrange \[0:*\]" \
        "set offsets 0, 0, 3, 0" \
        "set xtics 0, 0.4, $axis_end" \
        "set format x '%.1f'" \
        "set key top right" \
        "set style fill solid 0.6 border lc rgb '#1f3f7f'" \
        "width = 0.1" \
        "bin(x) = width * floor(x / width) + width / 2" \
        [format "set arrow from %g, graph 0 to %g, graph 1 nohead lc rgb '#c0392b' lw 2" $spread_max $spread_max] \
        [format "set arrow from %g, graph 0 to %g, graph 1 nohead lc rgb '#1f5fbf' lw 2 dt 2" $three $three] \
        [format "plot '%s' using (bin(\$1)):(1) smooth frequency with boxes lc rgb '#1f5fbf' title '%d samples, mean %.2f %%', \\
     NaN with lines lc rgb '#1f5fbf' lw 2 dt 2 title 'mean + 3 sigma, %.2f %%', \\
     NaN with lines lc rgb '#c0392b' lw 2 title '%g %% limit at 3 sigma'" $data $samples $mean $three $spread_max]]
    puts [format "plots: mismatch tt %d samples, %.3f %% to %.3f %%, mean %.3f %%, sigma %.3f %%, mean + 3 sigma %.3f %%" \
        $samples [tcl::mathfunc::min {*}$spreads] [tcl::mathfunc::max {*}$spreads] $mean $sigma $three]
    draw mismatch_spread "Output-to-output spread in $samples mismatch samples at tt, code $default" \
        [footnote [netlist_kind $folders] tt] [join $body \n]

} on error {message} {
    puts stderr "plots: $message"
    exit 1
}
