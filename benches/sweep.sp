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

* ports and amplifier
Vs1 s1 0 dc 0 sin(0 {emf} 2.44G)
R1 s1 p1 50
Xlna p1 p2 en vdd 0 lna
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
