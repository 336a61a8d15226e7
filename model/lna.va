// ----------------------------------------------------------------------------
// lna.va  bounded two-port model of the 2.44 GHz amplifier
// ----------------------------------------------------------------------------
// The model and model_tone benches refit every parameter at their own corner
// and pass it on the instance's .model card.

`include "constants.vams"
`include "disciplines.vams"

module lna(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical block, gate, source, drain, tank, series;

    // Each value is the fit at tt from the block runs of nookcoil.modelbench.

    // input loop
    parameter real r_gate   = 18.52     from [0:inf);  // ohm, gate coil, DC block and stage input in series
    parameter real l_gate   = 8.659e-9  from (0:inf);  // H, gate coil, series branch at 2.44 GHz
    parameter real c_block  = 4.069e-12 from (0:inf);  // F, DC block Cin
    parameter real c_gs     = 530.1e-15 from (0:inf);  // F, stage input, from its y11
    parameter real r_feed   = 12e3      from (0:inf);  // ohm, bias feed R_iso, the gate's DC path
    parameter real r_source = 0.7351    from [0:inf);  // ohm, source coil, series branch
    parameter real l_source = 0.4681e-9 from (0:inf);  // H, source coil, series branch

    // stage, y21 = gm + j gm_q and y12 = g_reverse + j w c_reverse at the centre frequency
    parameter real f_centre  = 2.44e9    from (0:inf);  // Hz
    parameter real gm        = 33.86e-3  from (0:inf);  // S
    parameter real gm_q      = -6.08e-3;                // S, signed
    parameter real g_reverse = 0.0;                     // S, signed
    parameter real c_reverse = 0.0;                     // F, signed
    parameter real g3       = 0.0;                     // A/V^3, signed, in phase with vgs
    parameter real q3       = 0.0;                     // A/V^3, signed, in quadrature at the centre frequency

    // bounds
    parameter real i_limit  = 1.0       from (0:inf);  // A, on the device current
    parameter real v_limit  = 100.0     from (0:inf);  // V, on the drain swing
    parameter real g_clamp  = 20e-3     from (0:inf);  // S, past v_limit

    // drain tank, the load coil with the cascode and tuning capacitor
    parameter real r_tank   = 354.3     from (0:inf);  // ohm, from Re(y11 + y12) of the output network
    parameter real l_tank   = 6.378e-9  from (0:inf);  // H, band fit of Im(y11 + y12)
    parameter real c_tank   = 192.0e-15 from (0:inf);  // F, band fit of Im(y11 + y12)

    // output L-section
    parameter real r_series = 0.05427   from [0:inf);  // ohm, from -1/y12
    parameter real c_series = 605.1e-15 from (0:inf);  // F, from -1/y12
    parameter real g_shunt  = 0.1557e-6 from [0:inf);  // S, from Re(y22 + y12), port load removed
    parameter real c_shunt  = 106.3e-15 from (0:inf);  // F, from Im(y22 + y12)

    real omega, vgs, fade, drive, ratio, squeeze, channel, swing, vd, lag;

    analog begin
        // series loop from rf_in to vss through the gate-source capacitance
        V(rf_in, block) <+ r_gate * I(rf_in, block) + l_gate * ddt(I(rf_in, block));
        I(block, gate)  <+ c_block * ddt(V(block, gate));
        I(gate, source) <+ c_gs * ddt(V(gate, source));
        I(gate, vss)    <+ V(gate, vss) / r_feed;

        // The drain current returns through the source coil, which gives the
        // input its real part gm l_source / c_gs.
        V(source, vss) <+ r_source * I(source, vss) + l_source * ddt(I(source, vss));

        // channel current, bounded with no third-order term of its own
        // The cubic terms fade out where they would reach the linear term, so
        // that a strong quadrature part can't stall the transient at large
        // swings. The fade is of seventh order at small swings.
        omega   = 2 * `M_PI * f_centre;
        vgs     = V(gate, source);
        fade    = vgs * vgs * (abs(g3) + abs(q3)) / gm;
        fade    = 1 + fade * fade;
        drive   = gm * vgs + g3 * vgs * vgs * vgs / fade;
        ratio   = drive / i_limit;
        squeeze = 1 / sqrt(sqrt(1 + ratio * ratio * ratio * ratio));
        channel = drive * squeeze;

        // The quadrature cubic is a charge, squeezed with the channel. Drawn
        // from a differentiated vgs instead, its IM3 moved 0.14 dB when the
        // two-tone step was halved, and unsqueezed it stalled large swings.
        I(drain, source) <+ channel + ddt(q3 * vgs * vgs * vgs / fade * squeeze) / omega;

        // The phase of y21 is the cascode's lag. Its share of the drain current
        // goes to vss, so that the source coil carries the channel current alone.
        lag = gm_q / (omega * gm);
        I(drain, vss) <+ ddt(lag * channel);

        // reverse path from the drain to the gate
        vd = V(drain, vss);
        I(gate, vss) <+ g_reverse * vd + c_reverse * ddt(vd);

        // swing bound, a clamp of g_clamp that sets in past v_limit
        swing = vd / v_limit;
        I(drain, vss) <+ g_clamp * (vd - vd / sqrt(sqrt(1 + swing * swing * swing * swing)));

        // parallel tank at the drain
        I(drain, vss)  <+ vd / r_tank + c_tank * ddt(vd);
        V(drain, tank) <+ l_tank * ddt(I(drain, tank));
        V(tank, vss)   <+ 0.0;

        // L-section into the 50 ohm load
        V(drain, series) <+ r_series * I(drain, series);
        I(series, rf_out) <+ c_series * ddt(V(series, rf_out));
        I(rf_out, vss)    <+ g_shunt * V(rf_out, vss) + c_shunt * ddt(V(rf_out, vss));
    end
endmodule
