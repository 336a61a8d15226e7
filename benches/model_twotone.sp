model two-tone bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_twotone.sp  short two-tone on the transistors for the model's g3
* ----------------------------------------------------------------------------
* nookcoil.modelbench points the first two includes at the corner's header and
* netlist before it runs the deck.
.include header.spice
.include cells.spice
.include circuit/coil_gate.spice
.include circuit/coil_load.spice

* two tones of pin dBm each, available from 50 ohm
.param pin=-38
.param emf={sqrt(8*50*pwr(10, (pin-30)/10))}

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* high gain
Vmain main_drive 0 {vdd}
Rmain main_drive main_on 1k
Rdump dump_on 0 1k

* ports and amplifier
V1 s1 0 dc 0 sin(0 {emf} 2.44G)
V2 s2 s1 dc 0 sin(0 {emf} 2.45G)
R1 s2 p1 50
Xcore p1 lg gate source drain p2 en main_on dump_on vdd 0 lna_core
Xlg gate lg 0 coil_gate
Xls source 0 0 coil_source
Xld drain vdd 0 coil_load
R2 p2 0 50

* The products sit a few uV above ngspice's 1 uV default vntol, which left
* them off by several percent, so Newton steps are held to 1 nV.
.option method=gear reltol=1e-4 vntol=1e-9
.control
set num_threads=1
save v(p2)

* 60 ns lets the networks and the gate feed settle before the 100 ns window
tran 5p 160n 0 5p
write twotone_low.raw v(p2)

alterparam pin=-32
reset
tran 5p 160n 0 5p
write twotone_high.raw v(p2)
.endc
.end
