// ----------------------------------------------------------------------------
// shim_bias.va    Behavioural model of the shim-bias reference
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module shim_bias(VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
                 IOUT1, IOUT2, IOUT3, IOUT4);

    inout VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    inout IOUT1, IOUT2, IOUT3, IOUT4;
    electrical VDD, VSS, EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical IOUT1, IOUT2, IOUT3, IOUT4;

    // Core current in microamperes, held as a voltage so that the simulator
    // solves the implicit current law of the core.
    electrical core;

    // ========================================================================
    // Parameters
    // ========================================================================

    // core law, fitted at each corner (defaults from the fit at tt)
    parameter real r_unit    = 186.0   from (0:inf);    // Ohm, one RS unit at tnom
    parameter real tc1_unit  = 5.11e-4;                 // 1/K
    parameter real tc2_unit  = -1.20e-6;                // 1/K^2
    parameter real i_spec    = 8.22e-6 from (0:inf);    // A, specific current of MN1 seen at an output
    parameter real tc1_spec  = 3.49e-3;                 // 1/K
    parameter real tc2_spec  = 6.5e-8;                  // 1/K^2
    parameter real tnom      = 27.0;                    // C

    // supply and output
    parameter real line      = 2.58e-3;                 // 1/V, relative output change per supply volt
    parameter real vdd_nom   = 1.8     from (0:inf);    // V
    parameter real lambda    = 4.5e-4;                  // 1/V, output change per volt below VDD/2
    parameter real v_knee    = 0.056   from (0:inf);    // V, headroom scale of the output knee
    parameter real gain1     = 1.0     from (0:inf);    // output copy over the mean output
    parameter real gain2     = 1.0     from (0:inf);
    parameter real gain3     = 1.0     from (0:inf);
    parameter real gain4     = 1.0     from (0:inf);
    parameter real supply_ratio = 2.01 from [0:inf);    // internal supply current over the mean output

    // pins
    parameter real v_edge    = 0.02    from (0:inf);    // V, width of the logic threshold at VDD/2

    // drawn circuit, not fitted
    localparam real k_ratio     = 8;                    // MN2 copies over MN1
    localparam real units_fixed = 25;                   // RS units that no switch shorts

    // ========================================================================
    // Variables
    // ========================================================================

    real supply, dt, r_unit_t, i_spec_t;
    real bit4, bit3, bit2, bit1, bit0, enable;
    real unit_count, r_source, i_core, ic1, ic2, g_law;
    real output_scale;

    analog function real logic;
        input level, rail, width;
        real level, rail, width;
        logic = 0.5 * (1 + tanh((level - 0.5 * rail) / width));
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
    // cascode leaving saturation near the rail
    analog function real knee;
        input headroom, rail, slope, scale;
        real headroom, rail, slope, scale;
        knee = (1 + slope * (headroom - 0.5 * rail)) * tanh(headroom / scale);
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
        r_unit_t = r_unit * (1 + tc1_unit * dt + tc2_unit * dt * dt);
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
        i_spec_t = i_spec * (1 + tc1_spec * dt + tc2_spec * dt * dt);
        i_core   = 1e-6 * 0.5 * (V(core) + sqrt(V(core) * V(core) + 1e-6));
        ic1      = i_core / i_spec_t;
        ic2      = ic1 / k_ratio;
        g_law    = gate_drive(ic1) - gate_drive(ic2);
        I(core) <+ i_core * r_source - $vt * g_law;

        // ====================================================================
        // Outputs and supply
        // ====================================================================

        output_scale = enable * i_core * (1 + line * (supply - vdd_nom));
        I(VDD, IOUT1) <+ gain1 * output_scale * knee(V(VDD, IOUT1), supply, lambda, v_knee);
        I(VDD, IOUT2) <+ gain2 * output_scale * knee(V(VDD, IOUT2), supply, lambda, v_knee);
        I(VDD, IOUT3) <+ gain3 * output_scale * knee(V(VDD, IOUT3), supply, lambda, v_knee);
        I(VDD, IOUT4) <+ gain4 * output_scale * knee(V(VDD, IOUT4), supply, lambda, v_knee);
        I(VDD, VSS)   <+ supply_ratio * output_scale;

        // pins draw nothing but leakage
        I(EN, VSS)    <+ 1e-12 * V(EN, VSS);
        I(TRIM4, VSS) <+ 1e-12 * V(TRIM4, VSS);
        I(TRIM3, VSS) <+ 1e-12 * V(TRIM3, VSS);
        I(TRIM2, VSS) <+ 1e-12 * V(TRIM2, VSS);
        I(TRIM1, VSS) <+ 1e-12 * V(TRIM1, VSS);
        I(TRIM0, VSS) <+ 1e-12 * V(TRIM0, VSS);
    end

endmodule
