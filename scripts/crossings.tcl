# ----------------------------------------------------------------------------
# crossings.tcl    Types out the crossing-corner configuration
# ----------------------------------------------------------------------------

set path [lindex $argv 0]

# ============================================================================
# Corners
# ============================================================================

# Each process runs at both temperature ends and both supply ends, with the
# resistors and capacitors at the end that goes with its transistors and at
# the opposite end. Typical transistors have no end of their own, so high is
# listed for them only to give both ends in the same order.
set same {tt high ss high ff low sf high fs low}

set corners {}
foreach {process resistors} $same {
    set ends [list $resistors [dict get {high low low high} $resistors]]
    foreach temp {-40 105} {
        foreach vdd {1.62 1.98} {
            foreach end $ends {
                set name [format "%s_%s_%s_%s" $process \
                    [string map {- m} $temp] [string map {. v} $vdd] $end]
                lappend corners [list $name $process $vdd $temp $end]
            }
        }
    }
}

# ============================================================================
# Configuration
# ============================================================================

set lines [list \
    "# typed out by scripts/crossings.tcl, edit that script instead" \
    "" \
    "kind = \"models\"" \
    "kit  = \"sky130\"" \
    "" \
    "\[models\]" \
    "no_liberty = \"a bias block has no logic, so project rows judge it\"" \
    "" \
    "\[library\]" \
    "schematic = \"build/netlist/{cell}.spice\"" \
    "bench     = \"function\"" \
    "reason    = \"a bias block has no logic, so project rows judge it\""]

# Blocks 1 to 3 run extracted, as in the sign-off of the whole reference.
foreach cell {shim_startup shim_core shim_cascode} {
    lappend lines "" "\[\[cell\]\]" "name   = \"$cell\"" "layout = \"build/layout/{cell}.gds\""
}
lappend lines "" "\[\[cell\]\]" "name = \"shim_outbank\""

foreach corner $corners {
    lassign $corner name process vdd temp end
    lappend lines "" "\[\[corner\]\]" \
        "name    = \"$name\"" \
        "process = \"$process\"" \
        "vdd     = $vdd" \
        "temp    = $temp" \
        "res     = \"$end\"" \
        "cap     = \"$end\""
}

lappend lines "" \
    "\[\[bench\]\]" "name = \"function\"" "deck = \"benches/function.sp\"" "" \
    "\[\[bench\]\]" "name       = \"startup\"" "deck       = \"benches/startup.sp\"" \
    "as_printed = \[\"t90_us\", \"kick_mv\"\]"

# The rows repeat the start-up rows of the reference, and the function row
# asks only that the reference runs at the crossing.
foreach {name figure bound unit about} {
    crossing_running        function.iout_ua       {min = 1}    uA "Each output at the default code"
    crossing_startup_time   startup.t90_us         {max = 10}   us "End of the supply ramp to every output at 90% of final"
    crossing_startup_current startup.su_current_ua {max = 0.5}  uA "Start-up block supply current with the reference running"
    crossing_kick_released  startup.kick_mv        {max = 50}   mV "Kick gate K with the reference running"
} {
    lappend lines "" "\[\[spec\]\]" \
        "name   = \"$name\"" \
        "figure = \"$figure\"" \
        $bound \
        "unit   = \"$unit\"" \
        "about  = \"$about\""
}

file mkdir [file dirname $path]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
