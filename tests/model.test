# ----------------------------------------------------------------------------
# model.test    Behavioural model law, fits and comparison
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts model.tcl]

proc case {name} {
    file join $::cases $name
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Currents of a known core at the given codes
proc known_points {r_unit i_spec temp codes} {
    lmap code $codes {
        list $code [shim::model::predict $r_unit $i_spec $temp $code]
    }
}

# ============================================================================
# Source resistor
# ============================================================================

test model-units-ends {code 0 has all 56 units and code 31 the fixed 25} -body {
    list [shim::model::unit_count 0] [shim::model::unit_count 31]
} -result {56 25}

test model-units-msb {codes 15 and 16 straddle the 16-unit segment} -body {
    list [shim::model::unit_count 15] [shim::model::unit_count 16]
} -result {41 40}

test model-units-bits {each bit shorts 2^bit units} -body {
    lmap code {1 2 4 8 16} {expr {56 - [shim::model::unit_count $code]}}
} -result {1 2 4 8 16}

test model-units-range {code 32 fails} -body {
    shim::model::unit_count 32
} -returnCodes error -result {code 32 is outside 0 to 31}

test model-units-garbled {a code that is not a whole number fails} -body {
    shim::model::unit_count 1.5
} -returnCodes error -result {code '1.5' is not a whole number}

# ============================================================================
# Core law, known answers
# ============================================================================

# With a huge specific current the core is deep in weak inversion, where
# I = UT ln(8) / R, which is 5.379 uA through 10 kOhm at 27 C.
test model-law-weak {weak inversion gives UT ln(K) / R} -body {
    set current [shim::model::core_current 10e3 100.0 27]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [near $current [expr {$ut * log(8) / 10e3}] 1e-4] [format %.4g $current]
} -result {1 5.379e-06}

# With a tiny specific current it is deep in strong inversion, where
# I = 4 UT^2 (1 - 1/sqrt(K))^2 / (Ispec R^2), and doubling R quarters I.
test model-law-strong {strong inversion gives the square law} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set expected [expr {4 * $ut * $ut * pow(1 - 1 / sqrt(8), 2) / (1e-10 * 1e5 * 1e5)}]
    set current [shim::model::core_current 1e5 1e-10 27]
    set double  [shim::model::core_current 2e5 1e-10 27]
    list [near $current $expected 1e-3] [format %.3f [expr {$current / $double}]]
} -result {1 4.000}

test model-law-temperature {in weak inversion the current follows absolute temperature} -body {
    set cold [shim::model::core_current 10e3 100.0 -40]
    set hot  [shim::model::core_current 10e3 100.0 105]
    near [expr {$hot / $cold}] [expr {378.15 / 233.15}] 1e-4
} -result 1

test model-law-bad-resistance {a zero resistance fails} -body {
    shim::model::core_current 0 1e-6 27
} -returnCodes error -result {resistance 0.0 and specific current 1e-6 must be positive}

# ============================================================================
# Core fit
# ============================================================================

test model-fit-known {a core of 200 Ohm units and 6 uA is recovered at 27 C} -body {
    lassign [shim::model::fit_core [known_points 200 6e-6 27 {0 31}] 27] r_unit i_spec
    list [near $r_unit 200] [near $i_spec 6e-6]
} -result {1 1}

test model-fit-known-cold {the same core is recovered at -40 C from three codes} -body {
    lassign [shim::model::fit_core [known_points 180 4.5e-6 -40 {31 16 0}] -40] r_unit i_spec
    list [near $r_unit 180] [near $i_spec 4.5e-6]
} -result {1 1}

test model-fit-double {currents doubled give half the unit resistance} -body {
    set points [lmap point [known_points 200 6e-6 27 {0 31}] {
        list [lindex $point 0] [expr {2 * [lindex $point 1]}]
    }]
    lassign [shim::model::fit_core $points 27] r_unit i_spec
    list [near $r_unit 100 1e-5] [near $i_spec 12e-6 1e-5]
} -result {1 1}

# Codes 0 and 31 differ by 56/25 in resistance, so their currents differ
# by at least that ratio, which weak inversion gives.
test model-fit-impossible {a ratio below the weak-inversion end fails as a fit} -body {
    shim::model::fit_core {{0 10e-6} {31 20e-6}} 27
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob \
  -result {the core fit did not converge*}

test model-fit-one-code {one code alone fails} -body {
    shim::model::fit_core {{0 10e-6}} 27
} -returnCodes error -result {the core fit needs currents at two codes or more, got 1}

test model-fit-repeated {a repeated code fails} -body {
    shim::model::fit_core {{0 10e-6} {0 11e-6}} 27
} -returnCodes error -result {fit point 2: code 0 repeated}

test model-fit-garbled {a current that is not a number fails} -body {
    shim::model::fit_core {{0 1.0e-5} {31 2.2O3e-5}} 27
} -returnCodes error -result {fit point 2 current '2.2O3e-5' is not a number}

test model-fit-cut {a current cut before its exponent fails} -body {
    shim::model::fit_core {{0 1.0e-5} {31 2.2034}} 27
} -returnCodes error -match glob -result {fit point 2 current 2.2034 A is garbled*}

test model-fit-negative {a negative current fails} -body {
    shim::model::fit_core {{0 -1.0e-5} {31 2.2e-5}} 27
} -returnCodes error -result {fit point 1 current -1e-5 is not a positive current}

test model-fit-short {a point without a current fails} -body {
    shim::model::fit_core {{0 1.0e-5} {31}} 27
} -returnCodes error -result {fit point 2: expected code and current, got '31'}

# ============================================================================
# Temperature law, line slope and knee
# ============================================================================

proc quadratic {v0 tc1 tc2 temp} {
    set dt [expr {$temp - 27}]
    expr {$v0 * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}
}

test model-temperature-known {a known quadratic is recovered in any order} -body {
    set points [lmap temp {105 -40 27} {list $temp [quadratic 190 4e-4 -1.5e-6 $temp]}]
    lassign [shim::model::temperature_law $points] v0 tc1 tc2
    list [near $v0 190] [near $tc1 4e-4] [near $tc2 -1.5e-6]
} -result {1 1 1}

test model-temperature-sign {a falling value gives a negative coefficient} -body {
    set points [lmap temp {-40 27 105} {list $temp [quadratic 8e-6 -3e-3 0 $temp]}]
    lassign [shim::model::temperature_law $points] v0 tc1 tc2
    list [near $tc1 -3e-3] [expr {abs($tc2) < 1e-12}]
} -result {1 1}

test model-temperature-no-nominal {three temperatures without 27 C fail} -body {
    shim::model::temperature_law {{-40 1} {0 2} {105 3}}
} -returnCodes error -result {no temperature point at 27.0 C}

test model-temperature-repeated {a repeated temperature fails} -body {
    shim::model::temperature_law {{-40 1} {27 2} {-40 3}}
} -returnCodes error -result {the temperature law needs three different temperatures}

test model-temperature-two {two temperatures fail} -body {
    shim::model::temperature_law {{-40 1} {27 2}}
} -returnCodes error -result {the temperature law needs three temperatures, got 2}

test model-temperature-garbled {a value that is not a number fails} -body {
    shim::model::temperature_law {{-40 1} {27 2} {105 x3}}
} -returnCodes error -result {value 'x3' is not a number}

test model-line-known {a 1 %/V rise is recovered} -body {
    set points [lmap vdd {1.62 1.8 1.98} {list $vdd [expr {10e-6 * (1 + 0.01 * ($vdd - 1.8))}]}]
    near [shim::model::line_slope $points] 0.01
} -result 1

test model-line-falling {a falling current gives a negative slope, in either order} -body {
    set points [lmap vdd {1.98 1.62} {list $vdd [expr {10e-6 * (1 - 0.02 * ($vdd - 1.8))}]}]
    near [shim::model::line_slope $points] -0.02
} -result 1

test model-line-one {one supply fails} -body {
    shim::model::line_slope {{1.8 10e-6}}
} -returnCodes error -result {the line slope needs two supplies or more, got 1}

test model-line-same {two points at one supply fail} -body {
    shim::model::line_slope {{1.8 10e-6} {1.8 10.1e-6}}
} -returnCodes error -result {the line slope needs two different supplies}

test model-slope-known {a 0.5 %/V output slope is recovered} -body {
    set current {{vout} {expr {10e-6 * (1 + 0.005 * (0.9 - $vout))}}}
    near [shim::model::output_slope 0.2 [apply $current 0.2] 1.2 [apply $current 1.2] \
        0.9 [apply $current 0.9]] 0.005
} -result 1

test model-slope-sign {a current that rises with output voltage gives a negative slope} -body {
    expr {[shim::model::output_slope 0.2 9.9e-6 1.2 10.1e-6 0.9 10e-6] < 0}
} -result 1

test model-slope-order {output voltages given the wrong way round fail} -body {
    shim::model::output_slope 1.2 9.9e-6 0.2 10.1e-6 0.9 10e-6
} -returnCodes error -result {output voltages 1.2 V and 0.2 V are not rising}

test model-knee-known {tanh(2) of the flat current at 0.1 V gives 50 mV} -body {
    near [shim::model::knee_scale 0.1 [expr {10e-6 * tanh(2)}] 10e-6] 0.05
} -result 1

test model-knee-none {a current at its flat value fails} -body {
    shim::model::knee_scale 0.1 10e-6 10e-6
} -returnCodes error -result {no knee at 0.1 V of headroom, the current is 1.0000 of its flat value}

test model-knee-headroom {a zero headroom fails} -body {
    shim::model::knee_scale 0 9e-6 10e-6
} -returnCodes error -result {headroom 0.0 V is not positive}

# ============================================================================
# Comparison
# ============================================================================

test model-worst-low-first {a model 3 % low beats one 1 % high} -body {
    shim::model::worst {{low 9.7e-6 10e-6} {high 10.1e-6 10e-6}}
} -result {3.0000000000000027 low}

test model-worst-high-first {the same rows in the other order} -body {
    shim::model::worst {{high 10.1e-6 10e-6} {low 9.7e-6 10e-6}}
} -result {3.0000000000000027 low}

test model-worst-high-wins {a model 2 % high beats one 1 % low, in either order} -body {
    list [lindex [shim::model::worst {{a 9.9e-6 10e-6} {b 10.2e-6 10e-6}}] 1] \
         [lindex [shim::model::worst {{b 10.2e-6 10e-6} {a 9.9e-6 10e-6}}] 1]
} -result {b b}

test model-worst-relative {the error is relative to the transistors} -body {
    format %.3f [lindex [shim::model::worst {{a 5.5e-6 5e-6} {b 20.5e-6 20e-6}}] 0]
} -result 10.000

test model-worst-empty {no rows fail} -body {
    shim::model::worst {}
} -returnCodes error -result {no points to compare}

test model-worst-zero {a transistor current of zero fails} -body {
    shim::model::worst {{a 10e-6 0}}
} -returnCodes error -result {comparison row 1 transistor 0.0 is not a positive current}

test model-worst-garbled {a model current that is not a number fails} -body {
    shim::model::worst {{a nan 10e-6}}
} -returnCodes error -result {comparison row 1 model 'nan' is not a number}

test model-worst-short {a row without its model current fails} -body {
    shim::model::worst {{a 10e-6}}
} -returnCodes error -result {comparison row 1: expected label, model and transistor current, got 'a 10e-6'}

# ============================================================================
# Model cards
# ============================================================================

test model-card-write {a card lists its parameters in order} -body {
    shim::model::card shim_bias_tt {r_unit 186 gain1 1}
} -result ".model shim_bias_tt shim_bias\n+ gain1        = 1\n+ r_unit       = 186"

test model-card-read {a written card reads back} -body {
    dict get [shim::model::read_card [case model_card.lib]] r_unit
} -result 186.01619

test model-card-missing {a card file that is not there fails} -body {
    shim::model::read_card [case model_no_such_card.lib]
} -returnCodes error -match glob -result {model card not found: *model_no_such_card.lib}

test model-card-garbled {a parameter that is not a number fails} -body {
    shim::model::read_card [case model_card_garbled.lib]
} -returnCodes error -match glob -result {*model_card_garbled.lib:7: parameter i_spec '8.2215.71e-06' is not a number}

test model-card-incomplete {a card without r_unit fails} -body {
    shim::model::read_card [case model_card_incomplete.lib]
} -returnCodes error -match glob -result {*model_card_incomplete.lib: no r_unit}

# ============================================================================
# Compiled model against the fitted law
# ============================================================================

# The Verilog-A model and the Tcl law must give the same core current, so
# the compiled model is run at three codes and two temperatures. Missing
# openvaf or ngspice fails the test.
test model-compiled-law {the compiled model follows the Tcl law to 0.01 %} -body {
    set folder [makeDirectory compiled]
    set osdi [file join $folder shim_bias.osdi]
    exec openvaf [file join $root model shim_bias.va] -o $osdi 2>@1
    set deck [file join $folder law.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "compiled model law" \
        "vsup vdd 0 dc 1.8" \
        "ren vdd en 1k" \
        "vt4 trim4 0 dc 1.8" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 o1 o2 o3 o4 card" \
        ".model card shim_bias r_unit=200 i_spec=6e-6 tc1_unit=0 tc2_unit=0 tc1_spec=0 tc2_spec=0 line=0" \
        "vo1 o1 0 dc 0.9" "vo2 o2 0 dc 0.9" "vo3 o3 0 dc 0.9" "vo4 o4 0 dc 0.9" \
        ".control" \
        "pre_osdi $osdi" \
        "foreach temp 27 -40" \
        "  option temp = \$temp" \
        "  alter vt4 dc = 1.8" \
        "  op" \
        "  echo \"i16 = \$&i(vo1)\"" \
        "  alter vt4 dc = 0" \
        "  op" \
        "  echo \"i0 = \$&i(vo1)\"" \
        "end" \
        ".endc" ".end"] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set values [regexp -all -inline -line {^i(?:16|0) = (\S+)$} $log]
    set values [lmap {whole value} $values {expr {double($value)}}]
    set expected {}
    foreach temp {27 -40} {
        foreach code {16 0} {
            lappend expected [shim::model::predict 200 6e-6 $temp $code]
        }
    }
    set result {}
    foreach value $values wanted $expected {
        lappend result [near $value $wanted 1e-4]
    }
    list [llength $values] {*}$result
} -result {4 1 1 1 1}

cleanupTests
