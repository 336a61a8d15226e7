model compression bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_compression.sp  single tone on the transistors, level in steps
* ----------------------------------------------------------------------------
* nookcoil.modelbench points the first two includes at the corner's header and
* netlist and writes envelope.spice, the source's peak EMF in steps, before it
* runs the deck.
.include header.spice
.include cells.spice
.include circuit/coil_gate.spice
.include circuit/coil_load.spice
.include envelope.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* high gain
Vmain main_drive 0 {vdd}
Rmain main_drive main_on 1k
Rdump dump_on 0 1k

* ports and amplifier
B1 s1 0 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
R1 s1 p1 50
Xcore p1 lg gate source drain p2 en main_on dump_on vdd 0 lna_core
Xlg gate lg 0 coil_gate
Xls source 0 0 coil_source
Xld drain vdd 0 coil_load
R2 p2 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(s1) v(p2)
tran 5p 114.76n 0 5p
write compression.raw v(s1) v(p2)
.endc
.end
