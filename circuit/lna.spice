* ----------------------------------------------------------------------------
* lna.spice  whole amplifier, core and stacked-spiral coils
* ----------------------------------------------------------------------------
.include lna_core.spice
* the gate and load coils share the four-layer netlist
.include coil_stack.spice
.include coil_gate.spice
.include coil_source.spice
.include coil_load.spice

.subckt lna rf_in rf_out en main_on dump_on vdd vss
Xcore rf_in lg_in gate source drain rf_out en main_on dump_on vdd vss lna_core

* coils
Xlg gate lg_in vss coil_gate
Xls source vss vss coil_source
Xld drain vdd vss coil_load
.ends lna
