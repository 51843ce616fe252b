# ----------------------------------------------------------------------------
# trim.test    Trim code choice from code sweeps
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts trim.tcl]

proc case {name} {
    file join $::cases $name
}

# Code c carries 4 uA x 1.06^c, so 5 uA, 10 uA and 20 uA fall on codes 4, 16
# and 28, and a current or target wrong by a factor of 2 moves the answer by
# 12 codes.
proc known_sweep {{scale 1.0}} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {$scale * 4e-6 * pow(1.06, $code)}]]
    }
    return $rows
}

# ============================================================================
# Known answers
# ============================================================================

test trim-known-file {a 6 % sweep trims to code 16} -body {
    shim::trim::pick_file [case trim_known.txt]
} -result 16

test trim-known-list {the same sweep in memory trims to code 16} -body {
    shim::trim::pick [known_sweep]
} -result 16

test trim-default-target {the default target is 10 uA} -body {
    list [shim::trim::pick [known_sweep]] [shim::trim::pick [known_sweep] 10e-6]
} -result {16 16}

test trim-half-target {a 5 uA target picks code 4} -body {
    shim::trim::pick_file [case trim_known.txt] 5e-6
} -result 4

test trim-double-target {a 20 uA target picks code 28} -body {
    shim::trim::pick_file [case trim_known.txt] 20e-6
} -result 28

test trim-double-current {doubled currents reach 10 uA at code 4} -body {
    shim::trim::pick [known_sweep 2.0]
} -result 4

test trim-unsorted {row order does not matter} -body {
    shim::trim::pick_file [case trim_unsorted.txt]
} -result 16

test trim-read-values {rows are read as code and current} -body {
    set rows [shim::trim::read_sweep [case trim_known.txt]]
    list [llength $rows] [lindex $rows 0 0] [format %.6e [lindex $rows 0 1]] \
        [lindex $rows 16 0] [format %.6e [lindex $rows 16 1]]
} -result {32 0 4.000000e-06 16 1.016141e-05}

# ============================================================================
# Unequal neighbours
# ============================================================================

test trim-nearer-lower {9.92 uA at code 20 beats 10.22 uA at code 21} -body {
    shim::trim::pick_file [case trim_nearer_lower.txt]
} -result 20

test trim-nearer-upper {10.06 uA at code 12 beats 9.77 uA at code 11} -body {
    shim::trim::pick_file [case trim_nearer_upper.txt]
} -result 12

test trim-tie-lower {an exact tie goes to the lower code} -body {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {7.5e-6 + 0.25e-6 * $code}]]
    }
    shim::trim::pick $rows 10.125e-6
} -result 10

test trim-tie-rounded {9.7 uA and 10.3 uA tie, though rounding favours 10.3 uA} -body {
    shim::trim::pick_file [case trim_tie.txt]
} -result 16

test trim-tie-resolved {a step of 0.01 % decides between near neighbours} -body {
    list [shim::trim::pick_file [case trim_tie.txt] 10.0001e-6] \
         [shim::trim::pick_file [case trim_tie.txt] 9.9999e-6]
} -result {17 16}

# ============================================================================
# Refused sweeps
# ============================================================================

test trim-missing-file {a sweep file that is not there fails} -body {
    shim::trim::pick_file [case trim_no_such_sweep.txt]
} -returnCodes error -match glob -result {sweep file not found: *trim_no_such_sweep.txt}

test trim-empty-file {an empty file fails} -body {
    shim::trim::pick_file [case trim_empty.txt]
} -returnCodes error -match glob -result {empty sweep in *trim_empty.txt}

test trim-comments-only {a file of comments alone fails} -body {
    shim::trim::pick_file [case trim_comments_only.txt]
} -returnCodes error -match glob -result {empty sweep in *trim_comments_only.txt}

test trim-empty-list {an empty list fails} -body {
    shim::trim::pick {}
} -returnCodes error -result {empty sweep}

test trim-missing-code {a sweep without code 17 fails} -body {
    shim::trim::pick_file [case trim_missing_code.txt]
} -returnCodes error -match glob -result {*sweep lacks code 17}

test trim-repeated-code {a sweep with code 9 twice fails} -body {
    shim::trim::pick_file [case trim_repeated_code.txt]
} -returnCodes error -match glob -result {*code 9 repeated}

test trim-garbled-line {a row with a third field fails} -body {
    shim::trim::pick_file [case trim_garbled.txt]
} -returnCodes error -match glob -result {*trim_garbled.txt:16: expected 'code current'*}

test trim-nonnumeric {a current that is not a number fails} -body {
    shim::trim::pick_file [case trim_nonnumeric.txt]
} -returnCodes error -match glob -result {*trim_nonnumeric.txt:16: current '8.O48786e-06' is not a number}

test trim-negative {a negative current fails} -body {
    shim::trim::pick_file [case trim_negative.txt]
} -returnCodes error -match glob -result {*trim_negative.txt:16: current -8.048786e-06 is not positive}

test trim-zero {a zero current fails} -body {
    shim::trim::pick_file [case trim_zero.txt]
} -returnCodes error -match glob -result {*trim_zero.txt:16: current 0 is not positive}

test trim-code-range {code 32 fails} -body {
    shim::trim::pick_file [case trim_code_range.txt]
} -returnCodes error -match glob -result {*trim_code_range.txt:35: code 32 is outside 0 to 31}

test trim-short-row {a list row without a current fails} -body {
    shim::trim::pick [lreplace [known_sweep] 5 5 {5}]
} -returnCodes error -result {sweep row 6: expected code and current, got '5'}

test trim-bad-target {a zero target fails} -body {
    shim::trim::pick [known_sweep] 0
} -returnCodes error -result {target '0' is not a positive number}

# ============================================================================
# Parts out of trim range
# ============================================================================

proc range_error {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

test trim-above-target {a sweep from 12 uA to 18 uA is out of range} -body {
    range_error {shim::trim::pick_file [case trim_above_target.txt]}
} -match glob -result {1 {SHIM TRIM RANGE} {*trim_above_target.txt: out of trim range: 10 uA lies outside the sweep, the sweep runs from 12 uA to 18 uA}}

test trim-above-falling {the same sweep falling with code is out of range} -body {
    range_error {shim::trim::pick_file [case trim_above_falling.txt]}
} -match glob -result {1 {SHIM TRIM RANGE} {*out of trim range: 10 uA lies outside the sweep, the sweep runs from 12 uA to 18 uA}}

test trim-below-target {a sweep from 1 uA to 4 uA is out of range} -body {
    range_error {shim::trim::pick_file [case trim_below_target.txt]}
} -match glob -result {1 {SHIM TRIM RANGE} {*out of trim range: 10 uA lies outside the sweep, the sweep runs from 1 uA to 4 uA}}

test trim-flat {a sweep that does not change with code fails} -body {
    range_error {shim::trim::pick_file [case trim_flat.txt]}
} -match glob -result {1 {SHIM TRIM RANGE} {*the sweep does not change with code, the sweep runs from 9.6 uA to 9.63 uA}}

test trim-lowest-end {a target equal to the lowest current picks code 0} -body {
    shim::trim::pick [known_sweep] 4e-6
} -result 0

test trim-highest-end {a target equal to the highest current picks code 31} -body {
    shim::trim::pick [known_sweep] [lindex [known_sweep] 31 1]
} -result 31

test trim-just-below {a target 1 % under the lowest current is out of range} -body {
    range_error {shim::trim::pick [known_sweep] 3.96e-6}
} -match glob -result {1 {SHIM TRIM RANGE} {out of trim range: 3.96 uA lies outside*}}

test trim-just-above {a target 1 % over the highest current is out of range} -body {
    range_error {shim::trim::pick [known_sweep] [expr {1.01 * [lindex [known_sweep] 31 1]}]}
} -match glob -result {1 {SHIM TRIM RANGE} {out of trim range: 24.6 uA lies outside*}}

# ============================================================================
# Currents no reference of this kind carries
# ============================================================================

test trim-cut-exponent {a last row cut short before its exponent fails} -body {
    range_error {shim::trim::pick_file [case trim_cut_exponent.txt]}
} -match glob -result {1 NONE {*trim_cut_exponent.txt:35: current 1.3199999 A is garbled*}}

test trim-garbled-middle {a milliampere in the middle of a list fails} -body {
    shim::trim::pick [lreplace [known_sweep] 12 12 {12 1.5e-3}]
} -returnCodes error -match glob -result {sweep row 13: current 1.5e-3 A is garbled*}

test trim-largest-current {1 mA is read, then refused as outside the running window} -body {
    range_error {shim::trim::pick [lreplace [known_sweep] 31 31 {31 1e-3}] 20e-6}
} -result {1 {SHIM TRIM SWEEP} {code 31 at 1000 uA is outside the running window, 1 uA to 50 uA}}

# ============================================================================
# Sweeps that bracket the target but are not a working part
# ============================================================================

test trim-dead-code {a sweep with code 0 dead at 1 pA is refused} -body {
    range_error {shim::trim::pick_file [case trim_dead_code.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*trim_dead_code.txt: code 0 at 1e-06 uA is outside the running window, 1 uA to 50 uA}}

test trim-runaway-code {a sweep with code 31 at 420 uA is refused} -body {
    range_error {shim::trim::pick_file [case trim_runaway_code.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*trim_runaway_code.txt: code 31 at 420 uA is outside the running window, 1 uA to 50 uA}}

test trim-window-edges {1 uA and 50 uA themselves lie inside the running window} -body {
    set rows [lreplace [known_sweep] 0 0 {0 1e-6}]
    set rows [lreplace $rows 31 31 {31 50e-6}]
    shim::trim::check_running $rows
} -result {}

test trim-glitch {a row at exactly 10 uA out of order is refused} -body {
    range_error {shim::trim::pick_file [case trim_glitch.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*the sweep does not rise from code 24 at 16.2 uA to code 25 at 10 uA}}

test trim-falling {a sweep falling with code is refused} -body {
    range_error {shim::trim::pick_file [case trim_falling.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*the sweep does not rise from code 0 at 24.35 uA to code 1 at 22.97 uA}}

test trim-bit-reversed {a sweep with the bus in reverse bit order is refused} -body {
    range_error {shim::trim::pick_file [case trim_bit_reversed.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*the sweep does not rise from code 1 at 10.16 uA to code 2 at 6.375 uA}}

test trim-equal-neighbours {two codes with the same current are refused} -body {
    range_error {shim::trim::pick [lreplace [known_sweep] 9 9 [list 9 [lindex [known_sweep] 8 1]]]}
} -match glob -result {1 {SHIM TRIM SWEEP} {the sweep does not rise from code 8 at 6.375 uA to code 9 at 6.375 uA}}

# ============================================================================
# Implausible code steps
# ============================================================================

test trim-spike-top {a sweep whose top code jumps by 77 % is refused} -body {
    range_error {shim::trim::pick_file [case trim_spike_top.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*trim_spike_top.txt: the step from code 30 at 9.057 uA to code 31 at 16 uA is 76.7 %, outside 0.5 % to 10 %}}

test trim-spike-bottom {a sweep whose code 0 reads 1.5 uA is refused} -body {
    range_error {shim::trim::pick_file [case trim_spike_bottom.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*trim_spike_bottom.txt: the step from code 0 at 1.5 uA to code 1 at 5 uA is 233 %, outside 0.5 % to 10 %}}

test trim-small-step {a sweep with one step of 0.1 % is refused} -body {
    range_error {shim::trim::pick_file [case trim_small_step.txt]}
} -match glob -result {1 {SHIM TRIM SWEEP} {*trim_small_step.txt: the step from code 11 at 6.921 uA to code 12 at 6.928 uA is 0.1 %, outside 0.5 % to 10 %}}

test trim-step-ends {steps of 0.5 % and 10 % themselves are accepted} -body {
    set rows {}
    set current 8e-6
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code $current]
        set current [expr {$current * ($code == 20 ? 1.0999 : 1.0051)}]
    }
    shim::trim::pick $rows
} -result 26

# A sweep that passed every check always puts its nearest code within half
# a step of the target, so the guard is fed a code directly. For 10.1 uA the
# 6 % sweep's nearest code is 16, and code 15 lies 5.09 % away.
test trim-pick-far {a code one below the nearest is refused} -body {
    range_error {shim::trim::check_pick [known_sweep] 15 10.1e-6}
} -result {1 {SHIM TRIM SWEEP} {code 15 at 9.586 uA lies 5.09 % from 10.1 uA, more than half its larger step of 0.5752 uA}}

test trim-pick-near {the nearest code passes the guard} -body {
    list [shim::trim::pick [known_sweep] 10.1e-6] [shim::trim::check_pick [known_sweep] 16 10.1e-6]
} -result {16 {}}

# ============================================================================
# Sweep files
# ============================================================================

test trim-write-read {a written sweep reads back and trims the same} -setup {
    set path [makeFile {} trim_written_sweep.txt]
} -body {
    shim::trim::write_sweep $path [known_sweep] "trim code sweep\n27 C, 1.8 V"
    list [shim::trim::pick_file $path] [llength [shim::trim::read_sweep $path]]
} -cleanup {
    removeFile trim_written_sweep.txt
} -result {16 32}

test trim-write-refuses {a sweep with a missing code is not written} -setup {
    set path [file join [temporaryDirectory] trim_refused_sweep.txt]
    file delete $path
} -body {
    list [catch {shim::trim::write_sweep $path [lrange [known_sweep] 0 30]} message] \
        $message [file exists $path]
} -result {1 {sweep lacks code 31} 0}

# ============================================================================
# Settling and trimmed error
# ============================================================================

proc scaled_row {rows code factor} {
    lset rows $code 1 [expr {[lindex $rows $code 1] * $factor}]
    return $rows
}

test trim-settled {equal windows leave no code unsettled} -body {
    shim::trim::unsettled [known_sweep] [known_sweep]
} -result {}

test trim-unsettled-both {a 0.3 % move is caught whether it rises or falls} -body {
    set earlier [scaled_row [known_sweep] 7 0.997]
    set earlier [scaled_row $earlier 20 1.003]
    shim::trim::unsettled [known_sweep] $earlier
} -result {7 20}

test trim-unsettled-small {a 0.1 % move passes} -body {
    shim::trim::unsettled [known_sweep] [scaled_row [known_sweep] 7 0.999]
} -result {}

test trim-judge-known {the worst output sets the error} -body {
    set verdict [shim::trim::judge {{10.1e-6 1e-10} {9.8e-6 1e-10} {10.05e-6 0} {10e-6 0}}]
    list [format %.6f [dict get $verdict error_pct]] [dict get $verdict reasons]
} -result {2.000000 {}}

test trim-judge-high-first {a high worst output first gives 3 %} -body {
    format %.6f [dict get [shim::trim::judge {{10.3e-6 0} {9.8e-6 0} {10e-6 0} {10e-6 0}}] error_pct]
} -result 3.000000

test trim-judge-low-last {a low worst output last gives 3 %} -body {
    format %.6f [dict get [shim::trim::judge {{10.2e-6 0} {10e-6 0} {10e-6 0} {9.7e-6 0}}] error_pct]
} -result 3.000000

test trim-judge-target {the error is taken from the given target} -body {
    format %.6f [dict get [shim::trim::judge {{10.3e-6 0} {10e-6 0}} 20e-6] error_pct]
} -result 50.000000

test trim-judge-low {an output below 5 uA gives the failing value} -body {
    shim::trim::judge {{10e-6 0} {10e-6 0} {4.9e-6 0} {10e-6 0}}
} -result {error_pct 100 reasons {{IOUT3 at 4.9 uA is outside 5 uA to 15 uA}}}

test trim-judge-high {an output above 15 uA gives the failing value} -body {
    shim::trim::judge {{15.1e-6 0} {10e-6 0} {10e-6 0} {10e-6 0}}
} -result {error_pct 100 reasons {{IOUT1 at 15.1 uA is outside 5 uA to 15 uA}}}

test trim-judge-moving {an output moving by 0.25 % gives the failing value} -body {
    shim::trim::judge {{10e-6 0} {10e-6 2.5e-8} {10e-6 0} {10e-6 0}}
} -result {error_pct 100 reasons {{IOUT2 still moves by 0.250 %}}}

test trim-judge-quiet {an output moving by 0.15 % passes} -body {
    dict get [shim::trim::judge {{10e-6 0} {10e-6 1.5e-8} {10e-6 0} {10.1e-6 0}}] reasons
} -result {}

test trim-judge-names {reasons carry the given output names} -body {
    shim::trim::judge {{10e-6 0} {10e-6 0} {10e-6 0} {10e-6 0} {10e-6 0} {16e-6 0}} 10e-6 \
        {IOUT1 IOUT2 IOUT3 IOUT4 IRC1 IRC2}
} -result {error_pct 100 reasons {{IRC2 at 16 uA is outside 5 uA to 15 uA}}}

test trim-judge-regulated-worst {a regulated output can set the error} -body {
    format %.6f [dict get [shim::trim::judge {{10e-6 0} {10e-6 0} {10.1e-6 0} {10e-6 0} {9.75e-6 0} {10e-6 0}}] error_pct]
} -result 2.500000

test trim-judge-empty {no outputs fail} -body {
    shim::trim::judge {}
} -returnCodes error -result {no outputs to judge}

test trim-judge-short {an output without its movement fails} -body {
    shim::trim::judge {{10e-6 0} {10e-6}}
} -returnCodes error -result {output 2: expected current and movement, got '10e-6'}

test trim-judge-garbled {a movement that is not a number fails} -body {
    shim::trim::judge {{10e-6 0} {10e-6 nan}}
} -returnCodes error -result {output 2: 'nan' is not a number}

cleanupTests
