package bench of nookcoil-lna
* ----------------------------------------------------------------------------
* package.sp  S-parameters with bond wire, ground return and pad
* ----------------------------------------------------------------------------
.include circuit/lna_core.spice
.include circuit/coil_stack.spice
.include circuit/coil_gate.spice
.include circuit/coil_source.spice
.include circuit/coil_load.spice
.param e1=1 e2=0

* package
* vdd comes through a bond wire with only the core's own decoupling
.param lbond=1n rbond=0.5 lret=0 cpad=0

* supply and enable
Vdd vdd_pad 0 {vdd}
Rbond vdd_pad vdd_wire {rbond}
Lbond vdd_wire vdd {lbond}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* gain mode
* gain_low = 1 selects low gain, each select driven through 1 kohm like en
.param gain_low=0
Vmain main_drive 0 {vdd*(1-gain_low)}
Rmain main_drive main_on 1k
Vdump dump_drive 0 {vdd*gain_low}
Rdump dump_drive dump_on 1k

* ports
V1 s1 0 dc 0 ac {e1}
R1 s1 p1 50
Cpad p1 0 {cpad}
R2 p2 s2 50
V2 s2 0 dc 0 ac {e2}

* amplifier
* The source coil returns to ground through Lret
Xcore p1 lg_in gate source drain p2 en main_on dump_on vdd 0 lna_core
Xlg gate lg_in 0 coil_gate
Xls source ret 0 coil_source
Lret ret 0 {lret}
Xld drain vdd 0 coil_load

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(p1) v(p2) i(vdd)

* bias point
op
let supply_ma = -i(vdd)*1e3
echo "supply_current_ma = $&supply_ma"

* port 1 driven
ac dec 200 0.1G 10G
write sp1.raw v(p1) v(p2)

* port 2 driven
alterparam e1=0
alterparam e2=1
reset
ac dec 200 0.1G 10G
write sp2.raw v(p1) v(p2)

* both modes at 2.44 GHz for the step, port 1 driven
alterparam e1=1
alterparam e2=0
alterparam gain_low=0
reset
ac lin 1 2.44G 2.44G
write step_high.raw v(p2)
alterparam gain_low=1
reset
ac lin 1 2.44G 2.44G
write step_low.raw v(p2)
.endc
.end
