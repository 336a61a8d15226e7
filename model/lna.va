// ----------------------------------------------------------------------------
// lna.va  two-port model of the 2.44 GHz amplifier
// ----------------------------------------------------------------------------
// Parameters default to the fit at tt (1.20 V, 27 C) on the extracted core with
// the coil models. The model and model_tone benches refit them at every corner
// and pass them on the instance's .model card.

`include "disciplines.vams"

module lna(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical block, gate, source, drain, tank, series;

    // input loop
    parameter real r_gate    = 15.0    from [0:inf);   // ohm, gate coil, DC block and gate loss in series
    parameter real l_gate    = 8.7e-9  from (0:inf);   // H, gate coil at 2.44 GHz
    parameter real c_block   = 4.0e-12 from (0:inf);   // F, input DC block
    parameter real c_gs      = 0.5e-12 from (0:inf);   // F, stage input capacitance, drain shorted
    parameter real r_source  = 0.7     from [0:inf);   // ohm, source coil loss
    parameter real l_source  = 0.47e-9 from (0:inf);   // H, source coil at 2.44 GHz

    // transconductance
    parameter real gm        = 35e-3   from (0:inf);   // S, stage y21 magnitude at 2.44 GHz
    parameter real g3        = 0.0;                    // A/V^3, signed third-order term, from IM3 in phase
    parameter real c3        = 0.0;                    // F/V^2, signed third-order charge, from IM3 in quadrature

    // drain tank
    parameter real r_tank    = 400.0   from (0:inf);   // ohm, tank loss with the cascode's output
    parameter real l_tank    = 6.0e-9  from (0:inf);   // H
    parameter real c_tank    = 0.7e-12 from (0:inf);   // F

    // output L-section
    parameter real r_series  = 1.0     from [0:inf);   // ohm, series capacitor loss
    parameter real c_series  = 0.6e-12 from (0:inf);   // F, series capacitor
    parameter real g_shunt   = 0.0     from [0:inf);   // S, shunt loss at rf_out
    parameter real c_shunt   = 0.15e-12 from (0:inf);  // F, shunt capacitor and pad

    real vgs;

    analog begin
        // series loop from rf_in to vss through the gate-source capacitance
        V(rf_in, block) <+ r_gate * I(rf_in, block) + l_gate * ddt(I(rf_in, block));
        I(block, gate)  <+ c_block * ddt(V(block, gate));
        I(gate, source) <+ c_gs * ddt(V(gate, source));

        // The drain current returns through the source coil, which gives the
        // input its real part gm l_source / c_gs.
        V(source, vss) <+ r_source * I(source, vss) + l_source * ddt(I(source, vss));

        vgs = V(gate, source);
        I(drain, source) <+ gm * vgs + g3 * vgs * vgs * vgs + ddt(c3 * vgs * vgs * vgs);

        // parallel tank at the drain
        I(drain, vss)  <+ V(drain, vss) / r_tank + c_tank * ddt(V(drain, vss));
        V(drain, tank) <+ l_tank * ddt(I(drain, tank));
        V(tank, vss)   <+ 0.0;

        // L-section into the 50 ohm load
        V(drain, series) <+ r_series * I(drain, series);
        I(series, rf_out) <+ c_series * ddt(V(series, rf_out));
        I(rf_out, vss)    <+ g_shunt * V(rf_out, vss) + c_shunt * ddt(V(rf_out, vss));
    end
endmodule
