model fit bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_blocks.sp  block runs behind the linear fit of the model
* ----------------------------------------------------------------------------
* Each block is its own copy of the core, so that one AC sweep measures all of
* them. nookcoil.modelbench points the first two includes at the corner's header
* and netlist before it runs the deck.
.include header.spice
.include cells.spice
.include circuit/coil_gate.spice
.include circuit/coil_load.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* high gain
Vmain main_drive 0 {vdd}
Rmain main_drive main_on 1k
Rdump dump_on 0 1k

* ---------------------------------------------------------------- whole amplifier
* reference for the comparison only, between 50 ohm ports, driven at port 1
Va a_s1 0 dc 0 ac 1
Ra1 a_s1 a_p1 50
Xa_core a_p1 a_lg a_gate a_source a_drain a_p2 en main_on dump_on vdd 0 lna_core
Xa_lg a_gate a_lg 0 coil_gate
Xa_ls a_source 0 0 coil_source
Xa_ld a_drain vdd 0 coil_load
Ra2 a_p2 0 50

* the same, driven at port 2
Vb b_s2 0 dc 0 ac 1
Rb2 b_s2 b_p2 50
Xb_core b_p1 b_lg b_gate b_source b_drain b_p2 en main_on dump_on vdd 0 lna_core
Xb_lg b_gate b_lg 0 coil_gate
Xb_ls b_source 0 0 coil_source
Xb_ld b_drain vdd 0 coil_load
Rb1 b_p1 0 50

* ---------------------------------------------------------------- stage
* source grounded, gate driven through a fixture capacitor, drain held at vdd
Vs_gate s_drive 0 dc 0 ac 1
Cs_feed s_drive s_gate 1u
Vs_drain s_drain 0 {vdd}
Xs_core s_in s_lg s_gate 0 s_drain s_out en main_on dump_on vdd 0 lna_core
Rs_in s_in 0 50
Rs_lg s_lg 0 1g
Rs_out s_out 0 50

* ---------------------------------------------------------------- DC block
* rf_in driven, lg_in held at AC ground
Vc_in c_in 0 dc 0 ac 1
Vc_lg c_lg 0 dc 0
Vc_drain c_drain 0 {vdd}
Xc_core c_in c_lg c_gate 0 c_drain c_out en main_on dump_on vdd 0 lna_core
Rc_out c_out 0 50

* ---------------------------------------------------------------- output network
* load coil in place, gate at AC ground, 1 A injected at the drain, then at rf_out
* The gate's current through Vo_hold gives the stage's reverse y12.
Io_inject 0 o_drain dc 0 ac 1
Xo_core o_in o_lg o_gate 0 o_drain o_out en main_on dump_on vdd 0 lna_core
Xo_ld o_drain vdd 0 coil_load
Ro_in o_in 0 50
Ro_lg o_lg 0 1g
Co_gate o_gate o_hold 1u
Vo_hold o_hold 0 dc 0
Ro_out o_out 0 50

Ir_inject 0 r_out dc 0 ac 1
Xr_core r_in r_lg r_gate 0 r_drain r_out en main_on dump_on vdd 0 lna_core
Xr_ld r_drain vdd 0 coil_load
Rr_in r_in 0 50
Rr_lg r_lg 0 1g
Cr_gate r_gate 0 1u
Rr_out r_out 0 50

* ---------------------------------------------------------------- coils
* port a driven, port b held at AC ground, as they sit in the amplifier
Vg_a g_a 0 dc 0 ac 1
Vg_b g_b 0 dc 0
Xg_coil g_a g_b 0 coil_gate
Vl_a l_a 0 dc 0 ac 1
Vl_b l_b 0 dc 0
Xl_coil l_a l_b 0 coil_source

.option method=gear reltol=1e-4
.control
set num_threads=1
op
ac lin 9 2.40G 2.48G
write blocks.raw v(a_p1) v(a_p2) v(b_p2) i(vo_hold) i(vs_gate) i(vs_drain) i(vc_lg) v(o_drain) v(o_out) v(r_drain) v(r_out) i(vg_a) i(vg_b) i(vl_a) i(vl_b)
.endc
.end
