# ----------------------------------------------------------------------------
# ngspice.test    ngspice runner and its log reader
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts ngspice.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_folder {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    return $folder
}

# 1 V across 1 kOhm over 3 kOhm gives 0.75 V and 250 uA.
set divider {resistor divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
op
let vmid = v(mid)
let isupply = -i(v1)
echo "vmid = $&vmid"
echo "isupply = $&isupply"
.endc
.end}

# ============================================================================
# Log reader
# ============================================================================

test ngspice-known {figures of a captured log} -body {
    set figures [shim::ngspice::figures [case_text ngspice_final.log] {iout1 swing1 iout4}]
    lmap name {iout1 swing1 iout4} {format %.5e [dict get $figures $name]}
} -result {1.00844e-05 3.40125e-10 1.00844e-05}

test ngspice-known-clean {a captured log has no error line} -body {
    shim::ngspice::check_log [case_text ngspice_final.log]
} -result {}

test ngspice-names {each figure keeps its own value} -body {
    set text "a = 1\nbee = -2.5e-3\n c_d =  4E+02 \nunwanted = x"
    set figures [shim::ngspice::figures $text {c_d a bee}]
    list [dict get $figures a] [dict get $figures bee] [dict get $figures c_d]
} -result {1.0 -0.0025 400.0}

test ngspice-missing {a figure that was not printed fails} -body {
    shim::ngspice::figures [case_text ngspice_final.log] {iout1 iout5}
} -returnCodes error -result {missing figures in log: iout5}

test ngspice-garbled {a figure printed as nan fails} -body {
    shim::ngspice::figures [case_text ngspice_garbled.log] {iout1 iout2}
} -returnCodes error -result {cannot parse figure iout2 in log, line 21: iout2 = nan}

test ngspice-garbled-unit {a figure with a unit after it fails} -body {
    shim::ngspice::figures "vmid = 0.75 V" {vmid}
} -returnCodes error -result {cannot parse figure vmid in log, line 1: vmid = 0.75 V}

test ngspice-empty-value {a figure with no value fails} -body {
    shim::ngspice::figures "vmid = " {vmid}
} -returnCodes error -result {cannot parse figure vmid in log, line 1: vmid =}

test ngspice-twice {a figure printed twice fails} -body {
    shim::ngspice::figures "vmid = 0.75\nvmid = 0.75" {vmid}
} -returnCodes error -result {figure vmid printed twice in log, again at line 2}

test ngspice-error-line {a failed measure in the log fails} -body {
    shim::ngspice::check_log [case_text ngspice_error.log]
} -returnCodes error -result {ngspice reported an error in log, line 23: meas tran mavg3 avg i(vm3) from=3.8e-05 to=4.2e-05 failed!}

test ngspice-error-word {an Error line fails on its own} -body {
    shim::ngspice::check_log "Circuit: x\nError: no such vector as 'nosuch'\n"
} -returnCodes error -result {ngspice reported an error in log, line 2: Error: no such vector as 'nosuch'}

test ngspice-error-timestep {a timestep failure fails} -body {
    shim::ngspice::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-06"
} -returnCodes error -match glob -result {ngspice reported an error in log, line 1: *Timestep too small*}

test ngspice-warning {a warning is not an error} -body {
    shim::ngspice::check_log "Warning: redefinition of .param vdd\n"
} -result {}

# ============================================================================
# Real runs
# ============================================================================

test ngspice-divider {a resistor divider gives 0.75 V and 250 uA} -setup {
    set folder [run_folder ngspice_divider]
} -body {
    set figures [shim::ngspice::run $folder divider $divider {vmid isupply}]
    list [format %.6f [dict get $figures vmid]] \
        [format %.4e [dict get $figures isupply]] \
        [file exists [file join $folder .spiceinit]] \
        [file exists [file join $folder divider.log]]
} -cleanup {
    file delete -force $folder
} -result {0.750000 2.5000e-04 1 1}

test ngspice-run-missing {a real run without the wanted figure fails} -setup {
    set folder [run_folder ngspice_missing]
} -body {
    shim::ngspice::run $folder divider $divider {vmid vtop}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {missing figures in *divider.log: vtop}

test ngspice-run-error {a deck with an unknown model fails} -setup {
    set folder [run_folder ngspice_error]
} -body {
    shim::ngspice::run $folder broken {broken deck
v1 top 0 1
m1 top top 0 0 nosuchmodel w=1u l=1u
.control
op
echo "vtop = 1"
.endc
.end} {vtop}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice*broken*}

test ngspice-timeout {a run past its time-out fails} -setup {
    set folder [run_folder ngspice_timeout]
} -body {
    shim::ngspice::run $folder slow {endless deck
v1 top 0 1
r1 top 0 1k
.control
let count = 0
while count >= 0
  let count = count + 1
end
echo "done = 1"
.endc
.end} {done} -timeout 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice run *slow.sp timed out after 1 s*}

test ngspice-no-ngspice {a missing ngspice fails} -setup {
    set folder [run_folder ngspice_absent]
    set path $env(PATH)
    set env(PATH) [file join [temporaryDirectory] no_such_bin]
    array unset ::auto_execs
} -body {
    shim::ngspice::run $folder divider $divider {vmid}
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
    file delete -force $folder
} -returnCodes error -result {ngspice not found on PATH}

test ngspice-bad-option {an unknown option fails} -body {
    shim::ngspice::run [run_folder ngspice_option] divider $divider {vmid} -seconds 5
} -returnCodes error -result {unknown option -seconds}

# ============================================================================
# Bench inputs
# ============================================================================

test ngspice-env-unset {an unset environment variable fails} -body {
    unset -nocomplain ::env(SHIM_TEST_UNSET)
    shim::ngspice::require_env SHIM_TEST_UNSET
} -returnCodes error -result {environment variable SHIM_TEST_UNSET is not set}

test ngspice-env-empty {an empty environment variable fails} -body {
    set ::env(SHIM_TEST_EMPTY) ""
    shim::ngspice::require_env SHIM_TEST_EMPTY
} -cleanup {
    unset -nocomplain ::env(SHIM_TEST_EMPTY)
} -returnCodes error -result {environment variable SHIM_TEST_EMPTY is not set}

test ngspice-env-set {a set environment variable is returned} -body {
    set ::env(SHIM_TEST_SET) /tmp/header.spice
    shim::ngspice::require_env SHIM_TEST_SET
} -cleanup {
    unset -nocomplain ::env(SHIM_TEST_SET)
} -result /tmp/header.spice

test ngspice-read-missing {a file that is not there fails} -body {
    shim::ngspice::read_text [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {couldn't open *no_such_file.log*}

test ngspice-temp-one {the one analysis temperature is read} -body {
    shim::ngspice::analysis_temp [file join $cases ngspice_final.log]
} -result 27.000000

test ngspice-temp-none {a log without an analysis fails} -body {
    shim::ngspice::analysis_temp [makeFile "Circuit: divider\n" no_analysis.log]
} -returnCodes error -match glob -result {no analysis temperature in *no_analysis.log}

test ngspice-temp-two {a log of two analyses fails} -body {
    shim::ngspice::analysis_temp [makeFile [join [list \
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000" \
        "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000"] \n] two_analyses.log]
} -returnCodes error -match glob -result {2 analyses in *two_analyses.log, not one}

cleanupTests
