// ==============================================================================
// aboard_mixer.va   behavioural model of the down-conversion mixer
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

// The IF port is named ifout, because 'if' is a keyword of the language.
module aboard_mixer(rf, lo, ifout, gnd);
    inout rf, lo, ifout, gnd;
    electrical rf, lo, ifout, gnd;
    electrical rf_in, rf_lag, rf_pole1, rf_pole2, lo_lag, lo_pole, load;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // RF port and the RF path to the Gilbert pair current
    parameter real r_rf_in       = 75     from (0:inf);
    parameter real c_rf_in       = 50f    from [0:inf);
    parameter real gm_rf         = 20m    from (0:inf);    // differential pair current per port volt
    parameter real f_rf_highpass = 150M   from (0:inf);
    parameter real f_rf_pole1    = 20G    from (0:inf);
    parameter real f_rf_pole2    = 100G   from (0:inf);
    parameter real i_rf_max      = 4m     from (0:inf);    // limit of the pair current
    parameter real rf_cubic      = 0      from [0:inf);    // knee shape, 0 is a plain tanh

    // LO port, LO path to the quad bases and the quad
    parameter real r_lo_in       = 80     from (0:inf);
    parameter real c_lo_in       = 50f    from [0:inf);
    parameter real a_lo          = 1.0    from (0:inf);    // quad base volts per LO port volt
    parameter real f_lo_highpass = 150M   from (0:inf);
    parameter real f_lo_pole     = 20G    from (0:inf);
    parameter real v_lo_max      = 0.3    from (0:inf);    // limit of the quad drive
    parameter real v_switch      = 0.13   from (0:inf);    // quad drive for full steering
    parameter real switch_cubic  = 0.5    from [0:inf);
    parameter real lo_hold       = 0      from [-1:1];     // quad held for .noise, 0 lets the LO switch

    // Gilbert load, IF output and LO feedthrough
    parameter real r_load        = 600    from (0:inf);
    parameter real c_load        = 0.5p   from [0:inf);
    parameter real a_if          = 0.5    from (0:inf);    // open-circuit IF volts per load volt
    parameter real r_if_out      = 50     from (0:inf);
    parameter real lo_if_leak    = 0      from [0:inf);    // open-circuit IF volts per quad drive volt

    // Noise, white over the band
    parameter real en_rf         = 1n     from [0:inf);    // V/sqrt(Hz) at the RF port
    parameter real in_if         = 1p     from [0:inf);    // A/sqrt(Hz) at the IF port

    real u, i_rf, z, vq, s;

    analog begin
        // ------------------------------------------------------------------
        // Ports
        // ------------------------------------------------------------------
        I(rf, gnd) <+ V(rf, gnd) / r_rf_in + c_rf_in * ddt(V(rf, gnd));
        I(lo, gnd) <+ V(lo, gnd) / r_lo_in + c_lo_in * ddt(V(lo, gnd));

        // ------------------------------------------------------------------
        // RF path, one high-pass and two poles
        // ------------------------------------------------------------------
        V(rf_in, gnd) <+ V(rf, gnd) + white_noise(en_rf * en_rf, "rf_path");
        I(rf_lag, gnd) <+ V(rf_lag, gnd) - V(rf_in, gnd)
                          + ddt(V(rf_lag, gnd)) / (`M_TWO_PI * f_rf_highpass);
        I(rf_pole1, gnd) <+ V(rf_pole1, gnd) - (V(rf_in, gnd) - V(rf_lag, gnd))
                            + ddt(V(rf_pole1, gnd)) / (`M_TWO_PI * f_rf_pole1);
        I(rf_pole2, gnd) <+ V(rf_pole2, gnd) - V(rf_pole1, gnd)
                            + ddt(V(rf_pole2, gnd)) / (`M_TWO_PI * f_rf_pole2);

        // limited pair current
        u    = gm_rf * V(rf_pole2, gnd) / i_rf_max;
        i_rf = i_rf_max * tanh(u + rf_cubic * u * u * u);

        // ------------------------------------------------------------------
        // LO path, one high-pass and one pole, and the quad
        // ------------------------------------------------------------------
        I(lo_lag, gnd) <+ V(lo_lag, gnd) - V(lo, gnd)
                          + ddt(V(lo_lag, gnd)) / (`M_TWO_PI * f_lo_highpass);
        I(lo_pole, gnd) <+ V(lo_pole, gnd) - a_lo * (V(lo, gnd) - V(lo_lag, gnd))
                           + ddt(V(lo_pole, gnd)) / (`M_TWO_PI * f_lo_pole);
        vq = v_lo_max * tanh(V(lo_pole, gnd) / v_lo_max);
        z  = vq / v_switch;
        if (lo_hold != 0)
            s = lo_hold;
        else
            s = tanh(z + switch_cubic * z * z * z);

        // ------------------------------------------------------------------
        // Mixing into the load, IF output
        // ------------------------------------------------------------------
        I(load, gnd) <+ V(load, gnd) / r_load + c_load * ddt(V(load, gnd)) - i_rf * s;
        I(ifout, gnd) <+ (V(ifout, gnd) - a_if * V(load, gnd) - lo_if_leak * vq) / r_if_out;
        I(ifout, gnd) <+ white_noise(in_if * in_if, "if_output");
    end
endmodule
