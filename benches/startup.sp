startup bench of nookcoil-lna
* ----------------------------------------------------------------------------
* startup.sp  bias start-up after supply ramps and an enable toggle
* ----------------------------------------------------------------------------
.include circuit/lna.spice

* sequence
* en falls 0.4 us after the final reading and stays low for 5 us
.param t_ramp=100n t_fall=20.5u t_rise=25.5u t_edge=2n

* supply and enable
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ven en_drive 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_fall+t_edge} 0
+ {t_rise} 0 {t_rise+t_edge} {vdd})
Ren en_drive en 1k

* gain mode
* High gain while en is high. dump_on rises with en's fall, so that with en low
* both drivers see a request and the off current holds whatever they leak.
Rmain vdd main_on 1k
Vdump dump_drive 0 pwl(0 0 {t_fall} 0 {t_fall+t_edge} {vdd} {t_rise} {vdd} {t_rise+t_edge} 0)
Rdump dump_drive dump_on 1k

* ports
Rin rf_in 0 50
Rout rf_out 0 50

* amplifier
* The source coil returns to ground through Vsense, which reads the core current
Xcore rf_in lg_in gate source drain rf_out en main_on dump_on vdd 0 lna_core
Xlg gate lg_in 0 coil_gate
Xls source sense 0 coil_source
Vsense sense 0 0
Xld drain vdd 0 coil_load

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(en_drive) i(vdd) i(vsense)

* 100 ns ramp, then the enable toggle
tran 2n 28u 0 10n
write startup.raw v(vdd) v(en_drive) i(vdd) i(vsense)

* 1 ms ramp with en tied to vdd
* No edge of en or of the supply helps the start-up here, and a 1 us step still resolves it
alterparam t_ramp=1m
alterparam t_fall=2m
alterparam t_rise=3m
reset
tran 100n 1.025m 0 1u
write slowramp.raw v(vdd) v(en_drive) i(vdd) i(vsense)
.endc
.end
