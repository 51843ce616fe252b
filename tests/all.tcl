# ----------------------------------------------------------------------------
# all.tcl    Runs every tcltest file of the project
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5
namespace import tcltest::*

set here    [file dirname [file normalize [info script]]]
set base    [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base shim-bias-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# Tests that are known to fail carry this constraint and are listed below.
set miss_constraint listedMiss

configure -testdir $here -tmpdir $scratch -file *.test -verbose {body pass skip error}

# ============================================================================
# Output capture
# ============================================================================

# runAllTests keeps its counts to itself, so its printed totals are read back
# from a copy of standard output.
namespace eval capture {
    variable text ""
}

proc capture::transform {command channel args} {
    variable text
    switch -- $command {
        initialize { return {initialize finalize write} }
        finalize   { return }
        write      {
            append text [lindex $args 0]
            return [lindex $args 0]
        }
    }
}

# ============================================================================
# Run
# ============================================================================

set files [glob -nocomplain -directory $here *.test]

chan push stdout capture::transform
set status [catch {runAllTests} result]
flush stdout
chan pop stdout
file delete -force $scratch

set text $capture::text
set problems {}
if {$status} {
    lappend problems "runAllTests failed: $result"
}
if {[llength $files] == 0} {
    lappend problems "no test files in $here"
}
if {![regexp {Sourced (\d+) Test Files} $text -> sourced] || $sourced != [llength $files]} {
    lappend problems "not every test file was sourced"
}
if {![regexp -line {^all\.tcl:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
        $text -> total passed skipped failed]} {
    lappend problems "no totals line from tcltest"
    lassign {0 0 0 0} total passed skipped failed
}

set file_errors 0
if {[regexp {Test files exiting with errors:(.*)} $text -> tail]} {
    set file_errors [llength [regexp -all -inline {\S+\.test} $tail]]
    lappend problems "test files exiting with errors: $file_errors"
}

# Every skip must come from the listed-miss constraint.
set misses 0
set others 0
set skipped_by {}
foreach {whole count constraint} [regexp -all -inline -line {^\t(\d+)\t(\S+)$} $text] {
    if {$constraint eq $miss_constraint} {
        incr misses $count
    } else {
        incr others $count
        lappend skipped_by "$constraint ($count)"
    }
}
if {[llength $skipped_by]} {
    lappend problems "tests skipped other than listed misses: [join $skipped_by {, }]"
}
if {$skipped != $misses + $others} {
    lappend problems "$skipped skipped tests, but constraints account for [expr {$misses + $others}]"
}

# ============================================================================
# Summary
# ============================================================================

set missed_names [regexp -all -inline -line "^\\+\\+\\+\\+ (\\S+) SKIPPED: .*$miss_constraint.*$" $text]
if {$misses} {
    puts "listed misses: $misses"
    foreach {whole name} $missed_names {
        puts "  $name"
    }
}
foreach problem $problems {
    puts "problem: $problem"
}

set unlisted [expr {$skipped - $misses}]
puts "$passed passed, [expr {$failed + $file_errors + $misses + $unlisted}] failed"
exit [expr {($failed + $file_errors + $unlisted) > 0 || [llength $problems] > 0}]
