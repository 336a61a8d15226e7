* ----------------------------------------------------------------------------
* lna_load.spice  tuning capacitor of the drain tank
* ----------------------------------------------------------------------------
.subckt lna_load drain vdd vss

* tank capacitor
* tops up M2's drain capacitance and the match's share so the 6 nH load coil resonates at 2.44 GHz
Xctune drain vdd cap_cmim w=4u l=4u
.ends lna_load
