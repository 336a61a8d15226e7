step bench of nookcoil-lna
* ----------------------------------------------------------------------------
* step.sp  gain step driven by gain_ctrl, a -22 dBm tone through it
* ----------------------------------------------------------------------------
* nookcoil.step points the first two includes at the corner's header and
* netlist, the third at the kit's standard cells, and writes logic.spice, the
* logic's sources, bridges and d_cosim instance, before it runs the deck.
.include header.spice
.include cells.spice
.include stdcell.spice
.include circuit/coil_gate.spice
.include circuit/coil_load.spice
.include logic.spice
.param pin=-22
.param emf={sqrt(8*50*pow(10,(pin-30)/10))}

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* mode selects
* gain_ctrl's outputs through the kit's buffer, on the amplifier's own supply
Xbuf_main main_on main_a vdd 0 sg13g2_buf_1
Xbuf_dump dump_on dump_a vdd 0 sg13g2_buf_1

* ports and amplifier
* pin is the available power; -22 dBm is 50.2 mV peak EMF behind 50 ohm
Vs1 s1 0 sin(0 {emf} 2.44G)
R1 s1 p1 50
Xcore p1 lg gate source drain p2 en main_on dump_on vdd 0 lna_core
Xlg gate lg 0 coil_gate
Xls source 0 0 coil_source
Xld drain vdd 0 coil_load
R2 p2 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 1.1u 0 20p
write step.raw v(s1) v(p2) i(vdd) v(request) v(main_on) v(dump_on) v(low_gain) VCAS_PROBE
.endc
.end
