sweep bench of nookcoil-lna
* ----------------------------------------------------------------------------
* sweep.sp  large-signal gain at one input level
* ----------------------------------------------------------------------------
.include circuit/lna.spice
.param pin=-22
.param emf={sqrt(8*50*pow(10,(pin-30)/10))}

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
Vs1 s1 0 dc 0 sin(0 {emf} 2.44G)
R1 s1 p1 50
Xlna p1 p2 en main_on dump_on vdd 0 lna
R2 p2 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(s1) v(p2)

* The post reads the EMF back from v(s1), so the level set here needs no copy there.
tran 5p 101n 0 5p
write sweep.raw v(s1) v(p2)
.endc
.end
