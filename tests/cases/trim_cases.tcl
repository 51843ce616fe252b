# ----------------------------------------------------------------------------
# trim_cases.tcl    Types out the code-sweep test inputs
# ----------------------------------------------------------------------------

set folder [lindex $argv 0]

# ============================================================================
# Writers
# ============================================================================

proc geometric {first ratio anchor} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        lappend rows [list $code [expr {$first * pow($ratio, $code - $anchor)}]]
    }
    return $rows
}

# Computed currents are written in one format. A case that types its
# current without an exponent keeps it exactly as typed.
proc row_line {code current} {
    if {[string is double -strict $current] && ![string is integer -strict $current]
            && [string match *e* $current]} {
        set current [format %.6e $current]
    }
    format "%-6d  %s" $code $current
}

proc write_case {name description rows} {
    set lines [list "# $description" "# typed out by trim_cases.tcl" "# code  current (A)"]
    foreach row $rows {
        lappend lines [row_line {*}$row]
    }
    set channel [open [file join $::folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# ============================================================================
# Sweeps with a known answer
# ============================================================================

set known [geometric 4e-6 1.06 0]
write_case trim_known.txt "Code sweep with 6 % steps, 4 uA at code 0" $known
write_case trim_unsorted.txt "Rows of the 6 % sweep, highest code first" [lreverse $known]
write_case trim_nearer_lower.txt "3 % steps, 10 uA lies nearer code 20 than code 21" \
    [geometric 9.92e-6 1.03 20]
write_case trim_nearer_upper.txt "3 % steps, 10 uA lies nearer code 12 than code 11" \
    [geometric 10.06e-6 1.03 12]

# ============================================================================
# Sweeps that must be refused
# ============================================================================

proc with_current {rows code current} {
    lset rows $code 1 $current
    return $rows
}

set code12 [format %.6e [lindex $known 12 1]]
write_case trim_garbled.txt "Code 12 carries a unit after its current" \
    [with_current $known 12 "$code12 A"]
write_case trim_nonnumeric.txt "Code 12 has a letter O in place of a zero" \
    [with_current $known 12 [string map {0 O} [string range $code12 0 2]][string range $code12 3 end]]
write_case trim_negative.txt "Code 12 has a negative current" [with_current $known 12 -$code12]
write_case trim_zero.txt "Code 12 has zero current" [with_current $known 12 0]
write_case trim_missing_code.txt "Code 17 absent" [lreplace $known 17 17]
write_case trim_repeated_code.txt "Code 9 given twice" [linsert $known 10 {9 6.8e-6}]
write_case trim_code_range.txt "Code 31 is written as 32" [lreplace $known 31 31 [list 32 [lindex $known 31 1]]]
write_case trim_comments_only.txt "Code sweep header with no rows" {}

# ============================================================================
# Parts out of trim range
# ============================================================================

set above [geometric 12e-6 [expr {pow(1.5, 1.0 / 31)}] 0]
write_case trim_above_target.txt "12 uA to 18 uA, every code above 10 uA" $above
write_case trim_above_falling.txt "18 uA to 12 uA, falling with code, every code above 10 uA" \
    [lmap row $above current [lreverse [lmap row $above {lindex $row 1}]] {list [lindex $row 0] $current}]
write_case trim_below_target.txt "1 uA to 4 uA, every code below 10 uA" \
    [geometric 1e-6 [expr {pow(4.0, 1.0 / 31)}] 0]
write_case trim_flat.txt "9.6 uA at every code within 0.3 %, as with the trim bus cut off" \
    [geometric 9.6e-6 1.0001 0]

# ============================================================================
# Sweeps that bracket the target but are not a working part
# ============================================================================

write_case trim_dead_code.txt "12 uA to 18 uA with code 0 dead at 1 pA" \
    [with_current $above 0 1e-12]
write_case trim_runaway_code.txt "1 uA to 4 uA with code 31 running away to 420 uA" \
    [with_current [geometric 1e-6 [expr {pow(4.0, 1.0 / 31)}] 0] 31 4.2e-4]
write_case trim_glitch.txt "6 % sweep with code 25 reading exactly 10 uA" \
    [with_current $known 25 1e-5]
write_case trim_falling.txt "6 % sweep falling with code" \
    [lmap row $known current [lreverse [lmap row $known {lindex $row 1}]] {list [lindex $row 0] $current}]

proc reversed_bits {code} {
    set result 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set result [expr {($result << 1) | (($code >> $bit) & 1)}]
    }
    return $result
}
write_case trim_bit_reversed.txt "6 % sweep with the trim bus wired in reverse bit order" \
    [lmap row $known {list [lindex $row 0] [lindex $known [reversed_bits [lindex $row 0]] 1]}]

# ============================================================================
# Sweeps with an implausible code step
# ============================================================================

set gentle [geometric 5e-6 1.02 0]
write_case trim_spike_top.txt "2 % steps from 5 uA, code 31 jumps to 16 uA" \
    [with_current $gentle 31 16e-6]
write_case trim_spike_bottom.txt "3 % steps from 5 uA at code 1, code 0 reads 1.5 uA" \
    [with_current [geometric 5e-6 1.03 1] 0 1.5e-6]

set stuck {}
foreach row [geometric 5e-6 1.03 0] {
    lassign $row code current
    if {$code >= 12} {
        set current [expr {$current / 1.03 * 1.001}]
    }
    lappend stuck [list $code $current]
}
write_case trim_small_step.txt "3 % steps from 5 uA, code 11 to code 12 rises 0.1 %" $stuck

# ============================================================================
# Tie between neighbours
# ============================================================================

write_case trim_tie.txt "9.7 uA at code 16 and 10.3 uA at code 17, equally far from 10 uA" \
    [geometric 9.7e-6 [expr {10.3 / 9.7}] 16]

# ============================================================================
# Current cut short before its exponent
# ============================================================================

write_case trim_cut_exponent.txt "The last row is cut short before its exponent" \
    [lreplace $known 31 31 {31 1.3199999}]

set channel [open [file join $folder trim_empty.txt] w]
close $channel
