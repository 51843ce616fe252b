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

# A sink's headroom is its own voltage, so it enters output_slope at
# vdd_nom - V like a source with that headroom.
test model-slope-sink {a sink that rises by 0.5 %/V with its voltage gives a positive slope} -body {
    set current {{volts} {expr {10e-6 * (1 + 0.005 * ($volts - 0.9))}}}
    near [shim::model::output_slope [expr {1.8 - 1.6}] [apply $current 1.6] \
        [expr {1.8 - 0.35}] [apply $current 0.35] 0.9 [apply $current 0.9]] 0.005
} -result 1

test model-slope-order {output voltages given the wrong way round fail} -body {
    shim::model::output_slope 1.2 9.9e-6 0.2 10.1e-6 0.9 10e-6
} -returnCodes error -result {output voltages 1.2 V and 0.2 V are not rising}

# ============================================================================
# Supply floor
# ============================================================================

# Floor points of a known floor at codes 0 and 31
proc floor_points {v_floor r_floor v_ramp r_ramp} {
    set points {}
    foreach {code current supplies} {0 6.8e-6 {1.1 1.2} 31 17.7e-6 {1.2 1.4}} {
        foreach supply $supplies {
            lappend points [list $code $current $supply \
                [shim::model::floor_value $supply $current $v_floor $r_floor $v_ramp $r_ramp]]
        }
    }
    return $points
}

test model-floor-fraction-nominal {at 1.8 V the fraction is the current over its flat value} -body {
    format %.6f [shim::model::floor_fraction 1.8 9e-6 10e-6 0.01]
} -result 0.900000

test model-floor-fraction-line {below 1.8 V the flat value follows the line slope down} -body {
    set flat [expr {10e-6 * exp(0.01 * (1.2 - 1.8))}]
    near [shim::model::floor_fraction 1.2 [expr {0.5 * $flat}] 10e-6 0.01] 0.5
} -result 1

test model-floor-fraction-garbled {a supply that is not a number fails} -body {
    shim::model::floor_fraction 1,2 5e-6 10e-6 0.01
} -returnCodes error -result {supply '1,2' is not a number}

test model-ramp-known {positions on the ramp are recovered from the model's fractions} -body {
    lmap x {0.2 0.5 0.9 1.1} {
        set fraction [shim::model::floor_value [expr {1.0 + 0.3 * $x}] 0 1.0 0 0.3 0]
        format %.6f [shim::model::ramp_position $fraction]
    }
} -result {0.200000 0.500000 0.900000 1.100000}

test model-ramp-top {a fraction on the flat top places nothing} -body {
    shim::model::ramp_position 0.999
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob -result {floor fraction 0.9990 is off the ramp*}

test model-ramp-bottom {a fraction below the ramp places nothing} -body {
    shim::model::ramp_position 0.01
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob -result {floor fraction 0.0100 is off the ramp*}

test model-floor-known {a known floor is recovered from two supplies at two codes} -body {
    lassign [shim::model::floor_fit [floor_points 0.95 5000 0.2 14000]] v_floor r_floor v_ramp r_ramp
    list [near $v_floor 0.95] [near $r_floor 5000] [near $v_ramp 0.2] [near $r_ramp 14000]
} -result {1 1 1 1}

test model-floor-order {the points in reverse order give the same floor} -body {
    lassign [shim::model::floor_fit [lreverse [floor_points 0.95 5000 0.2 14000]]] v_floor r_floor v_ramp r_ramp
    list [near $v_floor 0.95] [near $r_floor 5000] [near $v_ramp 0.2] [near $r_ramp 14000]
} -result {1 1 1 1}

test model-floor-signs {a start that falls with current and a span that narrows are kept} -body {
    lassign [shim::model::floor_fit [floor_points 1.0 -2000 0.45 -3000]] v_floor r_floor v_ramp r_ramp
    list [near $v_floor 1.0] [near $r_floor -2000] [near $v_ramp 0.45] [near $r_ramp -3000]
} -result {1 1 1 1}

test model-floor-double {a floor twice as wide is told apart} -body {
    set narrow [lindex [shim::model::floor_fit [floor_points 0.95 5000 0.2 14000]] 2]
    set wide   [lindex [shim::model::floor_fit [floor_points 0.95 5000 0.4 14000]] 2]
    format %.4f [expr {$wide / $narrow}]
} -result 2.0000

test model-floor-falling {a current that falls as the supply rises fails as a fit} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.7} {0 6.8e-6 1.2 0.4} {31 17.7e-6 1.2 0.4} {31 17.7e-6 1.4 0.8}}
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob -result {at code 0 the current does not rise*}

test model-floor-one-code {points at one code fail} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.4} {0 6.8e-6 1.2 0.7}}
} -returnCodes error -result {the floor fit needs two codes, got 1}

test model-floor-three-supplies {three supplies at one code fail} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.4} {0 6.8e-6 1.2 0.7} {0 6.8e-6 1.3 0.9} {31 17.7e-6 1.2 0.4} {31 17.7e-6 1.4 0.8}}
} -returnCodes error -result {the floor fit needs two supplies at code 0, got 3}

test model-floor-same-current {two codes at one current fail} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.4} {0 6.8e-6 1.2 0.7} {31 6.8e-6 1.2 0.4} {31 6.8e-6 1.4 0.8}}
} -returnCodes error -result {the two codes of the floor fit carry the same current}

test model-floor-garbled {a fraction that is not a number fails} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.4} {0 6.8e-6 1.2 O.7} {31 17.7e-6 1.2 0.4} {31 17.7e-6 1.4 0.8}}
} -returnCodes error -result {floor fraction 'O.7' is not a number}

test model-floor-short {a point without its fraction fails} -body {
    shim::model::floor_fit {{0 6.8e-6 1.1 0.4} {0 6.8e-6 1.2}}
} -returnCodes error -result {floor point 2: expected code, flat current, supply and fraction, got '0 6.8e-6 1.2'}

# ============================================================================
# Output knee
# ============================================================================

proc knee_points {scale sharp headrooms} {
    lmap headroom $headrooms {list $headroom [shim::model::knee_value $headroom $scale $sharp]}
}

test model-knee-value {the knee gives x / (1 + x^n)^(1/n)} -body {
    format %.6f [shim::model::knee_value 0.05 0.05 3]
} -result [format %.6f [expr {pow(2, -1.0 / 3)}]]

test model-knee-known {a knee of 54 mV and sharpness 3.1 is recovered from two headrooms} -body {
    lassign [shim::model::knee_fit [knee_points 0.054 3.1 {0.05 0.15}]] scale sharp
    list [near $scale 0.054] [near $sharp 3.1]
} -result {1 1}

test model-knee-order {the far point first gives the same knee} -body {
    lassign [shim::model::knee_fit [knee_points 0.054 3.1 {0.15 0.05}]] scale sharp
    list [near $scale 0.054] [near $sharp 3.1]
} -result {1 1}

test model-knee-soft {a soft knee of sharpness 1.5 is told from a sharp one} -body {
    lassign [shim::model::knee_fit [knee_points 0.08 1.5 {0.05 0.15}]] scale sharp
    list [near $scale 0.08] [near $sharp 1.5]
} -result {1 1}

test model-knee-one-point {one headroom gives the scale at a given sharpness} -body {
    lassign [shim::model::knee_fit [knee_points 0.06 3 0.1] 3] scale sharp
    list [near $scale 0.06] $sharp
} -result {1 3.0}

test model-knee-one-alone {one headroom without a sharpness fails} -body {
    shim::model::knee_fit {{0.1 0.9}}
} -returnCodes error -result {the knee fit needs two headrooms to find its sharpness, got 1}

test model-knee-falling {an output that falls with headroom fails as a fit} -body {
    shim::model::knee_fit {{0.05 0.9} {0.15 0.7}}
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob -result {the output does not rise with headroom*}

test model-knee-none {a current at its flat value places no knee} -body {
    shim::model::knee_fit {{0.05 0.8} {0.15 1.0}}
} -returnCodes error -errorCode {SHIM MODEL FIT} -match glob -result {knee ratio 1.00000 is outside 0 to 0.999*}

test model-knee-headroom {a zero headroom fails} -body {
    shim::model::knee_fit {{0 0.5} {0.15 0.9}}
} -returnCodes error -result {knee point 1: headroom 0.0 V is not positive}

test model-knee-garbled {a ratio that is not a number fails} -body {
    shim::model::knee_fit {{0.05 0.8} {0.15 0,97}}
} -returnCodes error -result {knee point 2 ratio '0,97' is not a number}

test model-knee-power-known {scales of 50 mV and 65 mV at 5 uA and 20 uA give exponent ln 1.3 / ln 4} -body {
    lassign [shim::model::knee_power 5e-6 0.05 20e-6 0.065] v_knee exponent
    list [near $exponent [expr {log(1.3) / log(4)}]] [near $v_knee [expr {0.05 * pow(2, log(1.3) / log(4))}]]
} -result {1 1}

test model-knee-power-order {the two currents in either order give the same law} -body {
    lassign [shim::model::knee_power 5e-6 0.05 20e-6 0.065] v_knee exponent
    lassign [shim::model::knee_power 20e-6 0.065 5e-6 0.05] v_other other
    list [near $v_knee $v_other 1e-12] [near $exponent $other 1e-12]
} -result {1 1}

test model-knee-power-falling {a scale that falls with current gives a negative exponent} -body {
    expr {[lindex [shim::model::knee_power 5e-6 0.065 20e-6 0.05] 1] < 0}
} -result 1

test model-knee-power-same {two scales at one current fail} -body {
    shim::model::knee_power 5e-6 0.05 5e-6 0.06
} -returnCodes error -result {the two knee scales are at the same current}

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
} -result ".model shim_bias_tt shim_bias\n+ gain1              = 1\n+ r_unit             = 186"

test model-card-read {a written card reads back} -body {
    set card [shim::model::read_card [case model_card_sinks.lib]]
    list [dict get $card r_unit] [dict get $card gain_snk1] [dict get $card lambda_snk]
} -result {186.01619 1.0027225 0.00012310438}

test model-card-no-sinks {a card fitted before the sinks fails} -body {
    shim::model::read_card [case model_card.lib]
} -returnCodes error -match glob -result {*model_card.lib: no gain_snk1}

test model-card-missing {a card file that is not there fails} -body {
    shim::model::read_card [case model_no_such_card.lib]
} -returnCodes error -match glob -result {model card not found: *model_no_such_card.lib}

test model-card-garbled {a parameter that is not a number fails} -body {
    shim::model::read_card [case model_card_garbled.lib]
} -returnCodes error -match glob -result {*model_card_garbled.lib:7: parameter i_spec '8.2215.71e-06' is not a number}

test model-card-incomplete {a card without r_unit fails} -body {
    shim::model::read_card [case model_card_incomplete.lib]
} -returnCodes error -match glob -result {*model_card_incomplete.lib: no r_unit}

test model-card-no-floor {a card without its supply floor fails} -body {
    shim::model::read_card [case model_card_no_floor.lib]
} -returnCodes error -match glob -result {*model_card_no_floor.lib: no v_floor}

# ============================================================================
# Compiled model against the fitted law
# ============================================================================

# Compiles the model into folder and runs a deck there; a missing openvaf
# or ngspice fails the test that calls it.
proc run_model {folder lines} {
    set osdi [file join $folder shim_bias.osdi]
    exec openvaf [file join $::root model shim_bias.va] -o $osdi 2>@1
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [join [string map [list @OSDI@ $osdi] $lines] \n]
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
    return $log
}

proc printed {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    lmap {whole value} $values {expr {double($value)}}
}

# The Verilog-A model and the Tcl law must give the same core current, so
# the compiled model is run at three codes and two temperatures.
test model-compiled-law {the compiled model follows the Tcl law to 0.01 %} -body {
    set log [run_model [makeDirectory compiled] [list \
        "compiled model law" \
        "vsup vdd 0 dc 1.8" \
        "ren vdd en 1k" \
        "vt4 trim4 0 dc 1.8" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 o1 o2 o3 o4 o5 o6 s1 s2 s3 s4 card" \
        ".model card shim_bias r_unit=200 i_spec=6e-6 tc1_unit=0 tc2_unit=0 tc1_spec=0 tc2_spec=0 line=0 v_knee=0.01 knee_exp=0" \
        "vo1 o1 0 dc 0.9" "vo2 o2 0 dc 0.9" "vo3 o3 0 dc 0.9" "vo4 o4 0 dc 0.9" "vo5 o5 0 dc 0.9" "vo6 o6 0 dc 0.9" \
        "vs1 s1 0 dc 0.9" "vs2 s2 0 dc 0.9" "vs3 s3 0 dc 0.9" "vs4 s4 0 dc 0.9" \
        ".control" \
        "pre_osdi @OSDI@" \
        "foreach temp 27 -40" \
        "  option temp = \$temp" \
        "  alter vt4 dc = 1.8" \
        "  op" \
        "  echo \"i16 = \$&i(vo1)\"" \
        "  alter vt4 dc = 0" \
        "  op" \
        "  echo \"i0 = \$&i(vo1)\"" \
        "end" \
        ".endc" ".end"]]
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

# One instance carries a known floor and one a known knee, at code 16 and
# 27 C. The floor is read at 1.2 V and the knee at 50 mV below the rail,
# where IRC1 must follow the plain outputs by default. At 0 V of supply,
# and with an output held above the rail, no output may sink current.
test model-compiled-floor-knee {the compiled floor and knee follow the Tcl law, with no reverse current} -body {
    set common "r_unit=200 i_spec=6e-6 tc1_unit=0 tc2_unit=0 tc1_spec=0 tc2_spec=0 line=0 lambda=0"
    set log [run_model [makeDirectory compiled_floor] [list \
        "compiled model floor and knee" \
        "vsup vdd 0 dc 1.2" \
        "ren vdd en 1k" \
        "bt4 trim4 0 v = v(vdd)" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nfloor vdd 0 en trim4 trim3 trim2 trim1 trim0 f1 f2 f3 f4 f5 f6 fs1 fs2 fs3 fs4 floor" \
        "nknee vdd 0 en trim4 trim3 trim2 trim1 trim0 k1 k2 k3 k4 k5 k6 ks1 ks2 ks3 ks4 knee" \
        ".model floor shim_bias $common v_knee=0.01 knee_exp=0 v_floor=0.9 r_floor=5000 v_ramp=0.2 r_ramp=14000 tc1_v_floor=0 tc1_r_floor=0 tc1_v_ramp=0 tc1_r_ramp=0" \
        ".model knee shim_bias $common v_knee=0.05 knee_exp=0.25 knee_sharp=3 v_floor=0 r_floor=0 v_ramp=0.1 r_ramp=0" \
        "vf1 f1 0 dc 0.6" "vf2 f2 0 dc 0.6" "vf3 f3 0 dc 0.6" "vf4 f4 0 dc 0.6" "vf5 f5 0 dc 0.6" "vf6 f6 0 dc 0.6" \
        "vfs1 fs1 0 dc 0.6" "vfs2 fs2 0 dc 0.6" "vfs3 fs3 0 dc 0.6" "vfs4 fs4 0 dc 0.6" \
        "bk1 k1 0 v = v(vdd) - 0.05" "vk2 k2 0 dc 0" "vk3 k3 0 dc 0" "vk4 k4 0 dc 0" \
        "bk5 k5 0 v = v(vdd) - 0.05" "vk6 k6 0 dc 1.0" \
        "vks1 ks1 0 dc 0.9" "vks2 ks2 0 dc 0.9" "vks3 ks3 0 dc 0.9" "vks4 ks4 0 dc 0.9" \
        "vm1 k1x 0 0" \
        ".control" \
        "pre_osdi @OSDI@" \
        "option temp = 27" \
        "op" \
        "echo \"floor = \$&i(vf1)\"" \
        "alter vsup dc = 1.8" \
        "op" \
        "echo \"knee = \$&@bk1\[i\]\"" \
        "echo \"regulated = \$&@bk5\[i\]\"" \
        "alter vsup dc = 0" \
        "op" \
        "echo \"off = \$&i(vf1)\"" \
        "echo \"off = \$&i(vk2)\"" \
        "echo \"above = \$&i(vk6)\"" \
        ".endc" ".end"]]
    set core [shim::model::predict 200 6e-6 27 16]
    set floor_wanted [expr {$core * [shim::model::floor_value 1.2 $core 0.9 5000 0.2 14000]}]
    set scale [expr {0.05 * pow($core / 10e-6, 0.25)}]
    set knee_wanted [expr {$core * [shim::model::knee_value 0.05 $scale 3]}]
    lassign [printed $log floor] floor
    lassign [printed $log knee] knee
    lassign [printed $log regulated] regulated
    set off   [printed $log off]
    set above [printed $log above]
    list [near $floor $floor_wanted 1e-4] [near $knee $knee_wanted 1e-4] [near $regulated $knee 1e-9] \
        [llength $off] [expr {min([lindex $off 0], [lindex $off 1]) >= 0}] [expr {[lindex $above 0] >= 0}]
} -result {1 1 1 2 1 1}

# A fresh operating point at 105 C and 1.98 V once ran the core node of
# this card off to -8.8e23 V and gave 3e-37 A at every output.
test model-compiled-fresh-op {a fresh operating point finds the running core} -body {
    set log [run_model [makeDirectory compiled_fresh] [list \
        "compiled model fresh operating points" \
        ".include [case model_card_sf_cold.lib]" \
        "vsup vdd 0 dc 1.8" \
        "ren vdd en 1k" \
        "vt4 trim4 0 dc 0" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 o1 o2 o3 o4 o5 o6 s1 s2 s3 s4 shim_bias_sf_cold" \
        "vo1 o1 0 dc 0.9" "vo2 o2 0 dc 0.9" "vo3 o3 0 dc 0.9" "vo4 o4 0 dc 0.9" "vo5 o5 0 dc 0.9" "vo6 o6 0 dc 0.9" \
        "vs1 s1 0 dc 0.9" "vs2 s2 0 dc 0.9" "vs3 s3 0 dc 0.9" "vs4 s4 0 dc 0.9" \
        ".control" \
        "pre_osdi @OSDI@" \
        "option temp = 105" \
        "foreach supply 1.8 1.89 1.98" \
        "  alter vsup dc = \$supply" \
        "  op" \
        "  echo \"out = \$&i(vo1)\"" \
        "end" \
        ".endc" ".end"]]
    set values [printed $log out]
    list [llength $values] [near [lindex $values 2] [lindex $values 1] 1e-3] [expr {[lindex $values 2] > 5e-6}]
} -result {3 1 1}

# ============================================================================
# Compiled sinks
# ============================================================================

# Each sink carries the core current times its gain into its pin, with its
# slope about half the nominal supply and, by default, the plain outputs'
# knee with its own voltage as the headroom. Sink 1 sits in the knee at
# 50 mV, sink 2 has a gain of 1.5, sink 3 sits at 1.4 V on a slope of
# 1 %/V and sink 4 stays at 0.9 V while the supply falls to 1.62 V. Every
# ammeter reads the current into its sink.
test model-compiled-sink {the compiled sinks follow the Tcl law and the supply does not move them} -body {
    set log [run_model [makeDirectory compiled_sink] [list \
        "compiled model sinks" \
        "vsup vdd 0 dc 1.8" \
        "ren vdd en 1k" \
        "bt4 trim4 0 v = v(vdd)" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 o1 o2 o3 o4 o5 o6 s1 s2 s3 s4 card" \
        ".model card shim_bias r_unit=200 i_spec=6e-6 tc1_unit=0 tc2_unit=0 tc1_spec=0 tc2_spec=0 line=0 lambda=0 lambda_snk=0.01 gain_snk2=1.5 v_knee=0.05 knee_exp=0.25 knee_sharp=3 v_floor=0 r_floor=0 v_ramp=0.1 r_ramp=0" \
        "vo1 o1 0 dc 0.9" "vo2 o2 0 dc 0.9" "vo3 o3 0 dc 0.9" "vo4 o4 0 dc 0.9" "vo5 o5 0 dc 0.9" "vo6 o6 0 dc 0.9" \
        "vset1 set1 0 dc 0.05" "vms1 set1 s1 0" \
        "vset2 set2 0 dc 0.9"  "vms2 set2 s2 0" \
        "vset3 set3 0 dc 1.4"  "vms3 set3 s3 0" \
        "vset4 set4 0 dc 0.9"  "vms4 set4 s4 0" \
        ".control" \
        "pre_osdi @OSDI@" \
        "option temp = 27" \
        "op" \
        "echo \"sink = \$&i(vms1)\"" \
        "echo \"sink = \$&i(vms2)\"" \
        "echo \"sink = \$&i(vms3)\"" \
        "echo \"sink = \$&i(vms4)\"" \
        "alter vsup dc = 1.62" \
        "op" \
        "echo \"low = \$&i(vms4)\"" \
        ".endc" ".end"]]
    set core  [shim::model::predict 200 6e-6 27 16]
    set scale [expr {0.05 * pow($core / 10e-6, 0.25)}]
    set wanted [list \
        [expr {$core * exp(0.01 * (0.05 - 0.9)) * [shim::model::knee_value 0.05 $scale 3]}] \
        [expr {1.5 * $core * [shim::model::knee_value 0.9 $scale 3]}] \
        [expr {$core * exp(0.01 * (1.4 - 0.9)) * [shim::model::knee_value 1.4 $scale 3]}] \
        [expr {$core * [shim::model::knee_value 0.9 $scale 3]}]]
    set sinks [printed $log sink]
    lassign [printed $log low] low
    set result [list [llength $sinks]]
    foreach value $sinks expected $wanted {
        lappend result [near $value $expected 1e-4]
    }
    lappend result [near $low [lindex $sinks 3] 1e-9]
} -result {4 1 1 1 1 1}

# At 0 V of supply, and with a sink held below VSS or above the supply, no
# sink may source current.
test model-compiled-sink-reverse {no sink sources current at any supply or pin voltage} -body {
    set log [run_model [makeDirectory compiled_sink_reverse] [list \
        "compiled model sinks past their rails" \
        "vsup vdd 0 dc 1.8" \
        "ren vdd en 1k" \
        "bt4 trim4 0 v = v(vdd)" "vt3 trim3 0 dc 0" "vt2 trim2 0 dc 0" "vt1 trim1 0 dc 0" "vt0 trim0 0 dc 0" \
        "nref vdd 0 en trim4 trim3 trim2 trim1 trim0 o1 o2 o3 o4 o5 o6 s1 s2 s3 s4 card" \
        ".model card shim_bias r_unit=200 i_spec=6e-6 tc1_unit=0 tc2_unit=0 tc1_spec=0 tc2_spec=0 v_floor=0.9 r_floor=5000 v_ramp=0.2 r_ramp=14000" \
        "vo1 o1 0 dc 0.9" "vo2 o2 0 dc 0.9" "vo3 o3 0 dc 0.9" "vo4 o4 0 dc 0.9" "vo5 o5 0 dc 0.9" "vo6 o6 0 dc 0.9" \
        "vset1 set1 0 dc -0.1" "vms1 set1 s1 0" \
        "vset2 set2 0 dc 0"    "vms2 set2 s2 0" \
        "vset3 set3 0 dc 1.98" "vms3 set3 s3 0" \
        "vset4 set4 0 dc 0.9"  "vms4 set4 s4 0" \
        ".control" \
        "pre_osdi @OSDI@" \
        "option temp = 27" \
        "foreach supply 1.8 0.5 0" \
        "  alter vsup dc = \$supply" \
        "  op" \
        "  echo \"sink = \$&i(vms1)\"" \
        "  echo \"sink = \$&i(vms2)\"" \
        "  echo \"sink = \$&i(vms3)\"" \
        "  echo \"sink = \$&i(vms4)\"" \
        "end" \
        ".endc" ".end"]]
    set sinks [printed $log sink]
    list [llength $sinks] [expr {[tcl::mathfunc::min 0 {*}$sinks] == 0}] [expr {[lindex $sinks 0] < 1e-12}] \
        [expr {[lindex $sinks 3] > 1e-6}]
} -result {12 1 1 1}

cleanupTests
