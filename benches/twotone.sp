twotone bench of nookcoil-lna
* ----------------------------------------------------------------------------
* twotone.sp  third-order intermodulation of two equal tones
* ----------------------------------------------------------------------------
.include circuit/lna.spice
.param pin=-30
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
* pin is the available power of each tone
Vs1 s1 s0 dc 0 sin(0 {emf} 2.440G)
Vs0 s0 0 dc 0 sin(0 {emf} 2.441G)
R1 s1 p1 50
Xlna p1 p2 en main_on dump_on vdd 0 lna
R2 p2 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(s1) v(p2)

* 60 ns to settle, then 1 us holds whole cycles of both tones and of 2.439 and 2.442 GHz
tran 5p 1.06u 50n 5p
write twotone.raw v(s1) v(p2)
.endc
.end
