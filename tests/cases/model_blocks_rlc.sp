model blocks of known elements
* ----------------------------------------------------------------------------
* model_blocks_rlc.sp  the model fit's block runs on ideal elements
* ----------------------------------------------------------------------------
* Same sources and probes as the model fit bench, each block built of ideal
* elements with the values that tests/test_model.py expects back.

* whole amplifier stand-in
Va a_s1 0 dc 0 ac 1
Ra1 a_s1 a_p1 50
Ra_in a_p1 0 50
Ga a_p2 0 a_p1 0 -0.1
Ra2 a_p2 0 50

* reverse stand-in, port 2 matched through 50 ohm
Vb b_s2 0 dc 0 ac 1
Rb2 b_s2 b_p2 50
Rb_out b_p2 0 50

* stage: 5 ohm and 0.53 pF at the gate beside the 12 kohm feed, y21 of 34 mS
* less j 6 mS, its quadrature part through a 0.3914 pF copy of the gate voltage
Vs_gate s_drive 0 dc 0 ac 1
Cs_feed s_drive s_gate 1u
Rs_feed s_gate 0 12k
Rs_gs s_gate s_gs 5
Cs_gs s_gs 0 0.53p
Gs s_drain 0 s_gate 0 34m
Es_copy s_copy 0 s_gate 0 1
Cs_quadrature s_copy s_sense 0.3914p
Vs_sense s_sense 0 dc 0
Fs_quadrature s_drain 0 Vs_sense -1
Vs_drain s_drain 0 dc 1.2

* DC block: 4 pF with 0.05 ohm
Vc_in c_in 0 dc 0 ac 1
Rc_esr c_in c_mid 0.05
Cc_block c_mid c_lg 4p
Vc_lg c_lg 0 dc 0

* output pi: tank 350 ohm, 6 nH, 0.5 pF; series 1 ohm, 0.6 pF; shunt 1 mS, 0.15 pF
* A 10 fF capacitor from the drain to the held gate gives y12 of -j w 10 fF and
* adds to the tank's capacitance.
Io_inject 0 o_drain dc 0 ac 1
Ro_tank o_drain 0 350
Lo_tank o_drain 0 6n
Co_tank o_drain 0 0.5p
Co_reverse o_drain o_hold 10f
Vo_hold o_hold 0 dc 0
Ro_series o_drain o_mid 1
Co_series o_mid o_out 0.6p
Ro_shunt o_out 0 1k
Co_shunt o_out 0 0.15p
Ro_out o_out 0 50

Ir_inject 0 r_out dc 0 ac 1
Rr_tank r_drain 0 350
Lr_tank r_drain 0 6n
Cr_tank r_drain 0 0.5p
Cr_reverse r_drain 0 10f
Rr_series r_drain r_mid 1
Cr_series r_mid r_out 0.6p
Rr_shunt r_out 0 1k
Cr_shunt r_out 0 0.15p
Rr_out r_out 0 50

* coils: 13 ohm and 8.6 nH, 0.7 ohm and 0.47 nH
Vg_a g_a 0 dc 0 ac 1
Rg_coil g_a g_mid 13
Lg_coil g_mid g_b 8.6n
Vg_b g_b 0 dc 0
Vl_a l_a 0 dc 0 ac 1
Rl_coil l_a l_mid 0.7
Ll_coil l_mid l_b 0.47n
Vl_b l_b 0 dc 0

.control
set num_threads=1
ac lin 9 2.40G 2.48G
write blocks.raw v(a_p1) v(a_p2) v(b_p2) i(vo_hold) i(vs_gate) i(vs_drain) i(vc_lg) v(o_drain) v(o_out) v(r_drain) v(r_out) i(vg_a) i(vg_b) i(vl_a) i(vl_b)
.endc
.end
