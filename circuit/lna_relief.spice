* ----------------------------------------------------------------------------
* lna_relief.spice  low-gain input shunt at rf_in
* ----------------------------------------------------------------------------
.subckt lna_relief rf_in dump_g vss

* input shunt, on in low gain only
* M1 runs class AB at -10 dBm and its gain expands by 1.1 dB at ss_cold in low
* gain. The shunt takes some 1.9 dB off low-gain S21 at ss_cold, most of it off
* the level at M1's gate, while low-gain S11 stays near -9.5 dB.
* rppd 10 um by 1.5 um: 39 ohm of body and 3.5 ohm at each head
XRS rf_in shunt vss rppd w=10u l=1.5u
* 20 um in four fingers, sized with the rppd on the extracted core at ss_cold and ff_cold
XMS shunt dump_g vss vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends lna_relief
