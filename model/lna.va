// ==============================================================================
// lna.va : 140 GHz LNA macro, behavioural model
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

// One second-order section of S21: x1'' + (w/q) x1' + w^2 x1 = w^2 u, with
// x2 = x1'/w, and its share of the output a*x2 + b*x1.
`define SECTION(x1, x2, f, q) \
    I(x1) <+ ddt(V(x1))/(2*`M_PI*f) - V(x2); \
    I(x2) <+ ddt(V(x2))/(2*`M_PI*f) - (V(sense) - V(x2)/q - V(x1));

module lna(rfin, rfout, vdd, vss, iref, en);
    inout rfin, rfout, vdd, vss, iref, en;
    electrical rfin, rfout, vdd, vss, iref, en;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Input impedance, series R L C to vss
    parameter real r_in   = 50     from (0:inf);
    parameter real l_in   = 50p    from (0:inf);
    parameter real c_in   = 30f    from (0:inf);

    // Output impedance, R || L || C in series with a DC block
    parameter real r_out  = 100    from (0:inf);
    parameter real l_out  = 100p   from (0:inf);
    parameter real c_out  = 10f    from (0:inf);
    parameter real c_blk  = 100f   from (0:inf);

    // S21 sections: pole frequency and Q, and the section's output weights
    parameter real f1 = 100G from (0:inf);
    parameter real q1 = 1    from (0:inf);
    parameter real a1 = 0;
    parameter real b1 = 0;
    parameter real f2 = 120G from (0:inf);
    parameter real q2 = 1    from (0:inf);
    parameter real a2 = 0;
    parameter real b2 = 0;
    parameter real f3 = 140G from (0:inf);
    parameter real q3 = 1    from (0:inf);
    parameter real a3 = 0;
    parameter real b3 = 0;
    parameter real f4 = 160G from (0:inf);
    parameter real q4 = 1    from (0:inf);
    parameter real a4 = 0;
    parameter real b4 = 0;
    parameter real f5 = 180G from (0:inf);
    parameter real q5 = 1    from (0:inf);
    parameter real a5 = 0;
    parameter real b5 = 0;
    parameter real f6 = 200G from (0:inf);
    parameter real q6 = 1    from (0:inf);
    parameter real a6 = 0;
    parameter real b6 = 0;

    // Input-referred noise voltage density, V^2/Hz
    parameter real sv_in  = 0      from [0:inf);

    // Open-circuit output voltage limit
    parameter real v_sat  = 0.5    from (0:inf);

    // Bias state and supply
    parameter real tau_bias      = 5n    from (0:inf);
    parameter real en_width      = 0.05  from (0:inf);
    parameter real idd_on        = 2m    from [0:inf);
    parameter real idd_off       = 10n   from [0:inf);
    parameter real r_iref        = 1.3k  from (0:inf);
    parameter real g_iref_off    = 1n    from [0:inf);
    parameter real v_supply_knee = 0.1   from (0:inf);

    electrical sense, bias, in_tap, in_mid, source, out_tap;
    electrical x11, x12, x21, x22, x31, x32, x41, x42, x51, x52, x61, x62;
    branch (source, out_tap) out_coil;

    real settled, y;

    analog begin
        // --------------------------------------------------------------------
        // Bias state
        // --------------------------------------------------------------------
        settled = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/en_width));
        I(bias) <+ tau_bias*ddt(V(bias)) + V(bias) - settled;

        // The supply current fades below v_supply_knee, so a supply that
        // ramps from 0 V finds a DC solution.
        I(vdd, vss)  <+ tanh(V(vdd, vss)/v_supply_knee)*(idd_off + V(bias)*(idd_on - idd_off));
        I(iref, vss) <+ V(iref, vss)*(g_iref_off + V(bias)/r_iref);

        // --------------------------------------------------------------------
        // Input impedance
        // --------------------------------------------------------------------
        // The real part of an emitter-degenerated input is mostly w_T L_E,
        // which makes no noise, so r_in is noiseless.
        I(rfin, in_tap)   <+ V(rfin, in_tap)/r_in;
        V(in_tap, in_mid) <+ l_in*ddt(I(in_tap, in_mid));
        I(in_mid, vss)    <+ c_in*ddt(V(in_mid, vss));

        // --------------------------------------------------------------------
        // Input-referred noise and S21 sections
        // --------------------------------------------------------------------
        I(sense) <+ V(sense) - V(rfin, vss);
        I(sense) <+ white_noise(sv_in, "amplifier");

        `SECTION(x11, x12, f1, q1)
        `SECTION(x21, x22, f2, q2)
        `SECTION(x31, x32, f3, q3)
        `SECTION(x41, x42, f4, q4)
        `SECTION(x51, x52, f5, q5)
        `SECTION(x61, x62, f6, q6)

        y = a1*V(x12) + b1*V(x11) + a2*V(x22) + b2*V(x21) + a3*V(x32) + b3*V(x31)
          + a4*V(x42) + b4*V(x41) + a5*V(x52) + b5*V(x51) + a6*V(x62) + b6*V(x61);

        // --------------------------------------------------------------------
        // Output, limited, behind its impedance
        // --------------------------------------------------------------------
        V(source, vss) <+ V(bias)*v_sat*tanh(y/v_sat);

        I(source, out_tap) <+ V(source, out_tap)/r_out + c_out*ddt(V(source, out_tap));
        V(out_coil)        <+ l_out*ddt(I(out_coil));
        I(source, out_tap) <+ white_noise(4*`P_K*$temperature/r_out, "output network");
        I(out_tap, rfout)  <+ c_blk*ddt(V(out_tap, rfout));
    end
endmodule
