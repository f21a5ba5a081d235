// ============================================================================
// kerf_lna.va  --  behavioural model of the kerf-lna amplifier
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module kerf_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical ctl;

    // input port
    parameter real r_in     = 60.0     from (0:inf);
    parameter real c_in     = 0.95e-12 from [0:inf);
    parameter real v_in_dc  = 0.53;

    // output port
    parameter real r_out    = 36.0     from (0:inf);
    parameter real c_out    = 0.95e-12 from [0:inf);
    parameter real v_out_dc = 0.49;

    // open-circuit voltage gain and its poles
    parameter real a_v0     = -6.0;
    parameter real f_hp     = 4.0e6    from (0:inf);
    parameter real f_p      = 9.0e9    from (0:inf);

    // third-order term of the input voltage, 1/V^2
    parameter real k3       = 0.0;

    // input noise voltage density, V^2/Hz = e_w + e_lo/f^2 + e_hi*f^2
    parameter real e_w      = 1.0e-19  from [0:inf);
    parameter real e_lo     = 0.0      from [0:inf);
    parameter real e_hi     = 0.0      from [0:inf);

    real u, w_hp, w_p, x_hp, x_lp;

    analog begin
        w_hp = `M_TWO_PI * f_hp;
        w_p  = `M_TWO_PI * f_p;

        // input admittance
        I(rfin, vss) <+ (V(rfin, vss) - v_in_dc) / r_in + c_in * ddt(V(rfin, vss));

        // memoryless cubic, then the noise of the whole amplifier
        // The noise sits on a 1 ohm branch, so its current density is the voltage density.
        u = V(rfin, vss) - v_in_dc;
        I(ctl, vss) <+ V(ctl, vss) - (u + k3 * u * u * u);
        I(ctl, vss) <+ white_noise(e_w, "input_white");
        I(ctl, vss) <+ flicker_noise(e_lo, 2.0, "input_low");
        I(ctl, vss) <+ flicker_noise(e_hi, -2.0, "input_high");

        // output: Norton source behind r_out and c_out
        // OpenVAF returns zero for a laplace_nd whose numerator starts with 0, so
        // the coupling high-pass is written as the input less its low-passed part.
        x_hp = V(ctl, vss) - laplace_nd(V(ctl, vss), {1.0}, {1.0, 1.0 / w_hp});
        x_lp = laplace_nd(x_hp, {1.0}, {1.0, 1.0 / w_p});
        I(rfout, vss) <+ (V(rfout, vss) - v_out_dc - a_v0 * x_lp) / r_out + c_out * ddt(V(rfout, vss));
    end

endmodule
