step_ac bench of nookcoil-lna
* ----------------------------------------------------------------------------
* step_ac.sp  S21 of both modes at 2.44 GHz, selects held static
* ----------------------------------------------------------------------------
* nookcoil.step points the first two includes at the corner's header and
* netlist before it runs the deck.
.include header.spice
.include cells.spice
.include circuit/coil_gate.spice
.include circuit/coil_load.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* gain mode
* gain_low = 1 selects low gain, each select driven through 1 kohm like en
.param gain_low=0
Vmain main_drive 0 {vdd*(1-gain_low)}
Rmain main_drive main_on 1k
Vdump dump_drive 0 {vdd*gain_low}
Rdump dump_drive dump_on 1k

* ports and amplifier
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50
Xcore p1 lg gate source drain p2 en main_on dump_on vdd 0 lna_core
Xlg gate lg 0 coil_gate
Xls source 0 0 coil_source
Xld drain vdd 0 coil_load
R2 p2 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1

* high gain
op
let supply_ma = -i(vdd)*1e3
echo "static_high_current_ma = $&supply_ma"
ac lin 1 2.44G 2.44G
write step_ac_high.raw v(p2)

* low gain
alterparam gain_low=1
reset
op
let supply_ma = -i(vdd)*1e3
echo "static_low_current_ma = $&supply_ma"
ac lin 1 2.44G 2.44G
write step_ac_low.raw v(p2)
.endc
.end
