* ----------------------------------------------------------------------------
* lna_load.spice  tank capacitors of the drain
* ----------------------------------------------------------------------------
.subckt lna_load drain dump_g vdd vss

* tank capacitor
* tops up M2's drain capacitance and the match's share so the 6 nH load coil resonates at 2.44 GHz.
* The drawn drain's wiring adds about 60 fF, so only 6 fF is left here.
Xctune drain vdd cap_cmim w=2u l=2u

* low-gain trim
* With main_g at vss the seven M2M units' gate-drain overlap depletes, and the drain
* loses about 80 fF. The tank then sat over 100 MHz high in low gain and S22 reached
* -6.9 dB at ff_cold. MT switches 80 fF back onto the drain in low gain only; off,
* it leaves a few fF of its own junction in series with the trim.
Xctrim drain trim cap_cmim w=7.3u l=7.3u
* 10 um at full gate drive is some 40 ohm, a Q near 20 against the trim's 0.8 kohm
XMT trim dump_g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
+ as=1.7p ad=1.7p ps=13.36u pd=13.36u
.ends lna_load
