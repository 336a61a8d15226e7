noise bench of nookcoil-lna
* ----------------------------------------------------------------------------
* noise.sp  noise figure over 2.30 to 2.60 GHz
* ----------------------------------------------------------------------------
.include circuit/lna.spice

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
* ngspice 45 adds TNOM (27 C) to a resistor's own temp in .noise, so -10.15 holds the
* port at 290 K at every corner. The post script prints the port temperature it sees.
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 temp=-10.15
Xlna p1 p2 en main_on dump_on vdd 0 lna
R2 p2 0 50 noisy=0

.option method=gear reltol=1e-4
.control
set num_threads=1

* expanded netlist for the noise budget
listing e > devices.lst

* bias point
* The core current is read in the source coil, which stays outside the drawn core
op
let supply_ma = -i(vdd)*1e3
let core_ma = @r.xlna.xls.r1[i]*1e3
echo "supply_current_ma = $&supply_ma"
echo "core_current_ma = $&core_ma"

* noise with per-device summary
* 5 MHz steps from 2.30 GHz, so that 2.40 to 2.48 GHz falls on the points of the band rows
noise v(p2) Vs1 lin 61 2.30G 2.60G 1
setplot noise1
write noise.raw all
.endc
.end
