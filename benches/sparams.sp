sparams bench of nookcoil-lna
* ----------------------------------------------------------------------------
* sparams.sp  two-port S-parameters, 0.1 to 10 GHz
* ----------------------------------------------------------------------------
.include circuit/lna.spice
.param e1=1 e2=0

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
V1 s1 0 dc 0 ac {e1}
R1 s1 p1 50
Xlna p1 p2 en main_on dump_on vdd 0 lna
R2 p2 s2 50
V2 s2 0 dc 0 ac {e2}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(p1) v(p2) i(vdd) @r.xlna.xls.r1[i]

* bias point
* The core current is read in the source coil, which stays outside the drawn core
op
let supply_ma = -i(vdd)*1e3
let core_ma = @r.xlna.xls.r1[i]*1e3
echo "supply_current_ma = $&supply_ma"
echo "core_current_ma = $&core_ma"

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
