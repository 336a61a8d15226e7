// ----------------------------------------------------------------------------
// lna.va  two-port model of the 2.44 GHz amplifier
// ----------------------------------------------------------------------------
// The model and model_tone benches refit every parameter at their own corner
// and pass it on the instance's .model card.

`include "disciplines.vams"

module lna(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical block, gate, source, drain, tank, series;

    // Each value is the fit at tt from the block runs of nookcoil.modelbench:
    // the coils alone, the DC block, the stage with its source grounded and its
    // drain held, and the output network driven at the drain and at rf_out.

    // input loop
    parameter real r_gate   = 18.52     from [0:inf);  // ohm, gate coil, DC block and stage input in series
    parameter real l_gate   = 8.659e-9  from (0:inf);  // H, gate coil, series branch at 2.44 GHz
    parameter real c_block  = 4.069e-12 from (0:inf);  // F, DC block Cin
    parameter real c_gs     = 530.1e-15 from (0:inf);  // F, stage input, from its y11
    parameter real r_source = 0.7351    from [0:inf);  // ohm, source coil, series branch
    parameter real l_source = 0.4681e-9 from (0:inf);  // H, source coil, series branch

    // stage
    parameter real gm       = 34.40e-3  from (0:inf);  // S, |y21| of the stage at 2.44 GHz
    parameter real g3       = -30.70e-3;               // A/V^3, signed, IM3 of a two-tone in phase
    parameter real c3       = -1.842e-12;              // F/V^2, signed, IM3 of a two-tone in quadrature

    // drain tank, the load coil with the cascode and tuning capacitor
    parameter real r_tank   = 354.3     from (0:inf);  // ohm, from Re(y11 + y12) of the output network
    parameter real l_tank   = 6.378e-9  from (0:inf);  // H, band fit of Im(y11 + y12)
    parameter real c_tank   = 192.0e-15 from (0:inf);  // F, band fit of Im(y11 + y12)

    // output L-section
    parameter real r_series = 0.05427   from [0:inf);  // ohm, from -1/y12
    parameter real c_series = 605.1e-15 from (0:inf);  // F, from -1/y12
    parameter real g_shunt  = 0.1557e-6 from [0:inf);  // S, from Re(y22 + y12), port load removed
    parameter real c_shunt  = 106.3e-15 from (0:inf);  // F, from Im(y22 + y12)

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
