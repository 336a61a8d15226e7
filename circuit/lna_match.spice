* ----------------------------------------------------------------------------
* lna_match.spice  L-section from the drain into 50 ohm
* ----------------------------------------------------------------------------
.subckt lna_match drain rf_out vss

* series and shunt capacitors
* 50 ohm seen through Cs and Cp is about 410 ohm across the drain at 2.44 GHz,
* in parallel with the tank's own loss.
* 18 um rather than 19 um takes some 30 fF off the drain for its drawn wiring.
Xcs drain rf_out cap_cmim w=18u l=18u
Xcp rf_out vss cap_cmim w=8u l=8u
.ends lna_match
