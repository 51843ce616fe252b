// ----------------------------------------------------------------------------
// shim_bias.va    Behavioural model of the shim-bias reference
// ----------------------------------------------------------------------------

// The model is valid from 0 V to 1.98 V of supply and from -40 C to 105 C.
// At any supply and pin voltage no source output sinks current and no sink
// sources it. Against the transistors it holds within 2% from 1.62 V to
// 1.98 V with each source from 0.2 V to VDD - 0.05 V and each sink on its
// load or down to 0.2 V, and within 5% with a sink at 0.05 V. Below 1.62 V
// its outputs fall with the supply within about 2% down to 1.3 V, and only
// within a factor of 2 near 1.0 V, where the transistors carry 0.1 uA to
// 2 uA.

`include "constants.vams"
`include "disciplines.vams"

module shim_bias(VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
                 IOUT1, IOUT2, IOUT3, IOUT4, IRC1, IRC2,
                 ISNK1, ISNK2, ISNK3, ISNK4);

    inout VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    inout IOUT1, IOUT2, IOUT3, IOUT4, IRC1, IRC2;
    inout ISNK1, ISNK2, ISNK3, ISNK4;
    electrical VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical IOUT1, IOUT2, IOUT3, IOUT4, IRC1, IRC2;
    electrical ISNK1, ISNK2, ISNK3, ISNK4;

    // Core current in microamperes, held as a voltage so that the simulator
    // solves the implicit current law of the core.
    electrical core;

    // ========================================================================
    // Parameters
    // ========================================================================

    // core law, fitted at each corner (defaults from the fit at tt)
    parameter real r_unit         = 186.0    from (0:inf);  // Ohm, one RS unit at tnom
    parameter real tc1_unit       = 5.11e-4;                // 1/K
    parameter real tc2_unit       = -1.20e-6;               // 1/K^2
    parameter real i_spec         = 8.22e-6  from (0:inf);  // A, specific current of MN1 seen at an output
    parameter real tc1_spec       = 3.49e-3;                // 1/K
    parameter real tc2_spec       = 6.6e-8;                 // 1/K^2
    parameter real tnom           = 27.0;                   // C

    // supply
    parameter real line           = 2.52e-3;                // 1/V, relative output change per supply volt
    parameter real vdd_nom        = 1.8      from (0:inf);  // V
    parameter real supply_ratio   = 2.01     from [0:inf);  // internal supply current over the mean output

    // supply floor, a ramp from v_floor + r_floor I up to full current
    // over v_ramp + r_ramp I of supply
    parameter real v_floor        = 0.926;                  // V
    parameter real tc1_v_floor    = -2.08e-3;               // 1/K
    parameter real tc2_v_floor    = 1.2e-7;                 // 1/K^2
    parameter real r_floor        = 5.08e3;                 // Ohm
    parameter real tc1_r_floor    = 4.36e-4;
    parameter real tc2_r_floor    = -3.0e-6;
    parameter real v_ramp         = 0.197;                  // V
    parameter real tc1_v_ramp     = 2.84e-3;
    parameter real tc2_v_ramp     = 2.0e-6;
    parameter real r_ramp         = 1.386e4;                // Ohm
    parameter real tc1_r_ramp     = 5.28e-4;
    parameter real tc2_r_ramp     = 5.7e-7;

    // output slope and knee of the plain outputs, with a knee scale that
    // goes as (I / i_knee)^knee_exp
    parameter real lambda         = 2.11e-4;                // 1/V, output change per volt below VDD/2
    parameter real i_knee         = 10e-6    from (0:inf);  // A, reference current of the knee scale
    parameter real v_knee         = 0.0596   from (0:inf);  // V, headroom scale at i_knee
    parameter real tc1_v_knee     = 1.85e-3;
    parameter real tc2_v_knee     = -1.41e-6;
    parameter real knee_exp       = 0.227;
    parameter real tc1_knee_exp   = -1.94e-4;
    parameter real tc2_knee_exp   = 9.0e-6;
    parameter real knee_sharp     = 3.09     from (0:inf);  // corner sharpness of the knee
    parameter real tc1_knee_sharp = 5.13e-4;
    parameter real tc2_knee_sharp = 4.4e-8;

    // output copies over the mean output
    parameter real gain1 = 1.0 from (0:inf);
    parameter real gain2 = 1.0 from (0:inf);
    parameter real gain3 = 1.0 from (0:inf);
    parameter real gain4 = 1.0 from (0:inf);

    // regulated-cascode outputs, by default the plain output's law
    parameter real gain_rc1           = 1.0            from (0:inf);
    parameter real v_knee_rc1         = v_knee         from (0:inf);
    parameter real tc1_v_knee_rc1     = tc1_v_knee;
    parameter real tc2_v_knee_rc1     = tc2_v_knee;
    parameter real knee_exp_rc1       = knee_exp;
    parameter real tc1_knee_exp_rc1   = tc1_knee_exp;
    parameter real tc2_knee_exp_rc1   = tc2_knee_exp;
    parameter real knee_sharp_rc1     = knee_sharp     from (0:inf);
    parameter real tc1_knee_sharp_rc1 = tc1_knee_sharp;
    parameter real tc2_knee_sharp_rc1 = tc2_knee_sharp;
    parameter real gain_rc2           = 1.0            from (0:inf);
    parameter real v_knee_rc2         = v_knee         from (0:inf);
    parameter real tc1_v_knee_rc2     = tc1_v_knee;
    parameter real tc2_v_knee_rc2     = tc2_v_knee;
    parameter real knee_exp_rc2       = knee_exp;
    parameter real tc1_knee_exp_rc2   = tc1_knee_exp;
    parameter real tc2_knee_exp_rc2   = tc2_knee_exp;
    parameter real knee_sharp_rc2     = knee_sharp     from (0:inf);
    parameter real tc1_knee_sharp_rc2 = tc1_knee_sharp;
    parameter real tc2_knee_sharp_rc2 = tc2_knee_sharp;

    // NMOS sinks, by default the plain output's law, with the pin voltage
    // above VSS as their headroom
    parameter real gain_snk1          = 1.0            from (0:inf);
    parameter real gain_snk2          = 1.0            from (0:inf);
    parameter real gain_snk3          = 1.0            from (0:inf);
    parameter real gain_snk4          = 1.0            from (0:inf);
    parameter real lambda_snk         = lambda;        // 1/V, sink change per volt above vdd_nom/2
    parameter real v_knee_snk         = v_knee         from (0:inf);
    parameter real tc1_v_knee_snk     = tc1_v_knee;
    parameter real tc2_v_knee_snk     = tc2_v_knee;
    parameter real knee_exp_snk       = knee_exp;
    parameter real tc1_knee_exp_snk   = tc1_knee_exp;
    parameter real tc2_knee_exp_snk   = tc2_knee_exp;
    parameter real knee_sharp_snk     = knee_sharp     from (0:inf);
    parameter real tc1_knee_sharp_snk = tc1_knee_sharp;
    parameter real tc2_knee_sharp_snk = tc2_knee_sharp;

    // pins and core settling
    parameter real v_edge    = 0.1     from (0:inf);    // V, width of the logic threshold at VDD/2
    parameter real tau_core  = 20e-9   from [0:inf);    // s, settling of the core law

    // drawn circuit, not fitted
    localparam real k_ratio     = 8;                    // MN2 copies over MN1
    localparam real units_fixed = 25;                   // RS units that no switch shorts

    // shape of the supply floor and rounding of the output at the rail
    localparam real floor_tail   = 6;
    localparam real floor_corner = 11;
    localparam real rail_round   = 2e-3;                // V
    localparam real core_return  = 1e-2;                // V, core node below which the law slopes back

    // ========================================================================
    // Variables
    // ========================================================================

    real supply, dt, r_unit_t, i_spec_t;
    real bit4, bit3, bit2, bit1, bit0, enable;
    real unit_count, r_source, i_core, ic1, ic2, g_law, v_core;
    real floor_start, floor_span, ramp, headroom_factor;
    real output_scale, sink_scale, sink_sharp;

    analog function real logic;
        input level, rail, width;
        real level, rail, width;
        logic = 0.5 * (1 + tanh((level - 0.5 * rail) / width));
    endfunction

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    // Smooth lower bound, equal to value from twice the bound up
    analog function real at_least;
        input value, bound;
        real value, bound;
        at_least = bound + 0.1 * bound * softplus((value - bound) / (0.1 * bound));
    endfunction

    analog function real quadratic;
        input value, tc1, tc2, dt;
        real value, tc1, tc2, dt;
        quadratic = value * (1 + tc1 * dt + tc2 * dt * dt);
    endfunction

    // Inverse of the EKV interpolation IC = ln^2(1 + exp(v/2)), in units of
    // UT, as 2 ln(exp(x) - 1) written so that it cannot overflow
    analog function real gate_drive;
        input ic;
        real ic, drive;
        begin
            drive      = sqrt(ic);
            gate_drive = 2 * (drive + ln(1 - exp(-drive)));
        end
    endfunction

    // Output conductance in the compliance window, and the copy and its
    // cascode leaving saturation near the rail as x / (1 + x^n)^(1/n) with
    // x = headroom / scale. The headroom is rounded at the rail so that a
    // source above VDD or a sink below VSS carries a vanishing current and
    // never a reverse one.
    analog function real knee;
        input headroom, rail, slope, scale, sharp, round;
        real headroom, rail, slope, scale, sharp, round, positive;
        begin
            positive = round * softplus(headroom / round) + 1e-12;
            knee = exp(slope * (headroom - 0.5 * rail))
                   * exp(-softplus(sharp * ln(scale / positive)) / sharp);
        end
    endfunction

    analog function real knee_scale;
        input scale, exponent, current, reference;
        real scale, exponent, current, reference;
        knee_scale = at_least(scale, 1e-3) * exp(exponent * ln(current / reference));
    endfunction

    analog begin

        // ====================================================================
        // Pins
        // ====================================================================

        supply = V(VDD, VSS);
        bit4   = logic(V(TRIM4, VSS), supply, v_edge);
        bit3   = logic(V(TRIM3, VSS), supply, v_edge);
        bit2   = logic(V(TRIM2, VSS), supply, v_edge);
        bit1   = logic(V(TRIM1, VSS), supply, v_edge);
        bit0   = logic(V(TRIM0, VSS), supply, v_edge);
        enable = logic(V(EN, VSS), supply, v_edge);

        // ====================================================================
        // Source resistor against code and temperature
        // ====================================================================

        // A high trim bit shorts its segment of 2^bit units.
        dt       = $temperature - (tnom + `P_CELSIUS0);
        r_unit_t = quadratic(r_unit, tc1_unit, tc2_unit, dt);
        unit_count = units_fixed + 16 * (1 - bit4) + 8 * (1 - bit3) + 4 * (1 - bit2)
                     + 2 * (1 - bit1) + (1 - bit0);
        r_source = r_unit_t * unit_count;

        // ====================================================================
        // Core current law
        // ====================================================================

        // MN1 and the K times wider MN2 carry the same current, so the drop
        // across RS is UT times the difference of their gate drives, at
        // inversion levels IC and IC/K (EKV). The law runs from I = UT ln(K)/R
        // in weak inversion to I = 2(1 - 1/sqrt(K))^2 / (beta R^2) in strong.
        // The positive root is taken in its cancellation-free form below zero.
        i_spec_t = quadratic(i_spec, tc1_spec, tc2_spec, dt);
        v_core   = V(core);
        if (v_core >= 0)
            i_core = 1e-6 * 0.5 * (v_core + sqrt(v_core * v_core + 1e-6));
        else
            i_core = 1e-6 * 0.5e-6 / (sqrt(v_core * v_core + 1e-6) - v_core);
        ic1      = i_core / i_spec_t;
        ic2      = ic1 / k_ratio;
        g_law    = gate_drive(ic1) - gate_drive(ic2);

        // A trim edge moves every bit within a nanosecond, so the law settles
        // over tau_core instead of jumping; the steps of a code change through
        // the pins' 1 kOhm otherwise stop the transient.
        //
        // Below zero current the law is flat, and a fresh operating point
        // (sf_cold card, 105 C, 1.98 V) ran the core node off to -8.8e23 V,
        // where ngspice took the near-zero current as converged. A unit slope
        // below the core_return level sends Newton back and leaves the root,
        // some microamperes up, untouched.
        I(core) <+ i_core * r_source - $vt * g_law
                   - core_return * softplus(-v_core / core_return)
                   + ddt(tau_core * r_unit_t * units_fixed * 1e-6 * v_core);

        // ====================================================================
        // Supply floor
        // ====================================================================

        // The outputs fall from full current to nothing along a ramp that
        // starts at v_floor + r_floor I and spans v_ramp + r_ramp I, with a
        // sharp corner at the top and an exponential tail at the bottom.
        floor_start = quadratic(v_floor, tc1_v_floor, tc2_v_floor, dt)
                      + quadratic(r_floor, tc1_r_floor, tc2_r_floor, dt) * i_core;
        floor_span  = at_least(quadratic(v_ramp, tc1_v_ramp, tc2_v_ramp, dt)
                      + quadratic(r_ramp, tc1_r_ramp, tc2_r_ramp, dt) * i_core, 1e-3);
        ramp = softplus(floor_tail * (supply - floor_start) / floor_span) / floor_tail + 1e-12;
        headroom_factor = exp(-softplus(-floor_corner * ln(ramp)) / floor_corner);

        // ====================================================================
        // Outputs and supply
        // ====================================================================

        output_scale = enable * i_core * exp(line * (supply - vdd_nom)) * headroom_factor;

        I(VDD, IOUT1) <+ gain1 * output_scale * knee(V(VDD, IOUT1), supply, lambda,
            knee_scale(quadratic(v_knee, tc1_v_knee, tc2_v_knee, dt),
                       quadratic(knee_exp, tc1_knee_exp, tc2_knee_exp, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp, tc1_knee_sharp, tc2_knee_sharp, dt), 0.5), rail_round);
        I(VDD, IOUT2) <+ gain2 * output_scale * knee(V(VDD, IOUT2), supply, lambda,
            knee_scale(quadratic(v_knee, tc1_v_knee, tc2_v_knee, dt),
                       quadratic(knee_exp, tc1_knee_exp, tc2_knee_exp, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp, tc1_knee_sharp, tc2_knee_sharp, dt), 0.5), rail_round);
        I(VDD, IOUT3) <+ gain3 * output_scale * knee(V(VDD, IOUT3), supply, lambda,
            knee_scale(quadratic(v_knee, tc1_v_knee, tc2_v_knee, dt),
                       quadratic(knee_exp, tc1_knee_exp, tc2_knee_exp, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp, tc1_knee_sharp, tc2_knee_sharp, dt), 0.5), rail_round);
        I(VDD, IOUT4) <+ gain4 * output_scale * knee(V(VDD, IOUT4), supply, lambda,
            knee_scale(quadratic(v_knee, tc1_v_knee, tc2_v_knee, dt),
                       quadratic(knee_exp, tc1_knee_exp, tc2_knee_exp, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp, tc1_knee_sharp, tc2_knee_sharp, dt), 0.5), rail_round);
        I(VDD, IRC1)  <+ gain_rc1 * output_scale * knee(V(VDD, IRC1), supply, lambda,
            knee_scale(quadratic(v_knee_rc1, tc1_v_knee_rc1, tc2_v_knee_rc1, dt),
                       quadratic(knee_exp_rc1, tc1_knee_exp_rc1, tc2_knee_exp_rc1, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp_rc1, tc1_knee_sharp_rc1, tc2_knee_sharp_rc1, dt), 0.5), rail_round);
        I(VDD, IRC2)  <+ gain_rc2 * output_scale * knee(V(VDD, IRC2), supply, lambda,
            knee_scale(quadratic(v_knee_rc2, tc1_v_knee_rc2, tc2_v_knee_rc2, dt),
                       quadratic(knee_exp_rc2, tc1_knee_exp_rc2, tc2_knee_exp_rc2, dt), i_core, i_knee),
            at_least(quadratic(knee_sharp_rc2, tc1_knee_sharp_rc2, tc2_knee_sharp_rc2, dt), 0.5), rail_round);
        I(VDD, VSS)   <+ supply_ratio * output_scale;

        // The sink mirrors hang from VSS, so a sink's slope is taken about
        // half the nominal supply and does not move with VDD. Each sink
        // draws its current from its own pin.
        sink_scale = knee_scale(quadratic(v_knee_snk, tc1_v_knee_snk, tc2_v_knee_snk, dt),
                                quadratic(knee_exp_snk, tc1_knee_exp_snk, tc2_knee_exp_snk, dt),
                                i_core, i_knee);
        sink_sharp = at_least(quadratic(knee_sharp_snk, tc1_knee_sharp_snk, tc2_knee_sharp_snk, dt), 0.5);
        I(ISNK1, VSS) <+ gain_snk1 * output_scale
                         * knee(V(ISNK1, VSS), vdd_nom, lambda_snk, sink_scale, sink_sharp, rail_round);
        I(ISNK2, VSS) <+ gain_snk2 * output_scale
                         * knee(V(ISNK2, VSS), vdd_nom, lambda_snk, sink_scale, sink_sharp, rail_round);
        I(ISNK3, VSS) <+ gain_snk3 * output_scale
                         * knee(V(ISNK3, VSS), vdd_nom, lambda_snk, sink_scale, sink_sharp, rail_round);
        I(ISNK4, VSS) <+ gain_snk4 * output_scale
                         * knee(V(ISNK4, VSS), vdd_nom, lambda_snk, sink_scale, sink_sharp, rail_round);

        // pins draw nothing but leakage
        I(EN, VSS)    <+ 1e-12 * V(EN, VSS);
        I(TRIM4, VSS) <+ 1e-12 * V(TRIM4, VSS);
        I(TRIM3, VSS) <+ 1e-12 * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ 1e-12 * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ 1e-12 * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ 1e-12 * V(TRIM0, VSS);
    end

endmodule
