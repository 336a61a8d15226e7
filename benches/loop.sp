loop bench of nookcoil-lna
* ----------------------------------------------------------------------------
* loop.sp  gate-bias loop damping after a small supply step
* ----------------------------------------------------------------------------
.include circuit/lna.spice

* supply step
* 30 mV in 4 ns, down unless that would leave the 1.08 to 1.32 V range, so that both
* levels stay inside it at every corner. The supply is the only input that reaches the
* replica in the extracted netlist as well: vcas follows vdd through MV1 and the
* reference current moves with vdd.
.param t_step=100n t_edge=4n dv=30m
.param step={(vdd - dv >= 1.08) ? (0 - dv) : dv}
Vdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step+t_edge} {vdd+step})
Ren vdd en 1k

* high gain
Rmain vdd main_on 1k
Rdump dump_on 0 1k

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
save v(vdd) i(vsense)

* starts from the operating point, which the post script checks for rest before the step
tran 0.5n 1.5u 0 1n
write loop.raw v(vdd) i(vsense)
.endc
.end
