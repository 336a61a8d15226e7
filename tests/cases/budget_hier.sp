budget amplifier, hierarchical
* ----------------------------------------------------------------------------
* budget_hier.sp  cascode stage drawn in blocks, noise and expanded listing
* ----------------------------------------------------------------------------

* models
.model nmos_rf nmos level=1 vto=0.4 kp=200u lambda=0.05 tox=4n
.model pmos_rf pmos level=1 vto=-0.4 kp=80u lambda=0.05 tox=4n
.model res_rppd r rsh=260

* coil
.subckt coil a b
Rs a m 3
Ls m b 1n
.ends

* input pair
.subckt input gate source drain vcas
M1 mid gate source 0 nmos_rf w=200u l=0.5u
M2 drain vcas mid 0 nmos_rf w=200u l=0.5u
.ends

* gate and cascode bias
.subckt bias gate vcas filt vdd
Rref vdd gb 20k
Mb gb gb 0 0 nmos_rf w=10u l=0.5u
Rf gb filt res_rppd l=20u w=1u
Cf filt 0 10p
Ri filt gate res_rppd l=50u w=1u
Rv1 vdd vcas 10k
Rv2 vcas 0 30k
Cv vcas 0 10p
.ends

* devices that share a net with M1, M2 or R_iso but belong to none
.subckt decoys gate source drain vcas filt vdd
Mrep x gate 0 0 nmos_rf w=1u l=0.5u
Rx vdd x 100k
Mbleed source x 0 0 nmos_rf w=20u l=1u
Mcas y vcas x 0 nmos_rf w=1u l=0.5u
Ry vdd y 100k
Mp z gate source 0 pmos_rf w=1u l=0.5u
Rz z 0 100k
Moff drain 0 0 0 nmos_rf w=1u l=0.5u
Rleak filt gate 10meg
.ends

.subckt core rf_in lg_in gate source drain vdd
Cin rf_in lg_in 10p
Xinput gate source drain vcas input
Xbias gate vcas filt vdd bias
Xdecoys gate source drain vcas filt vdd decoys
.ends

.subckt lna rf_in rf_out vdd
Xcore rf_in lg_in gate source drain vdd core
Xlg lg_in gate coil
Xls source 0 coil
Xld vdd drain coil
Cs drain rf_out 2p
.ends

* ports and amplifier
Vdd vdd 0 1.2
Vs1 s1 0 dc 0 ac 1
R1 s1 p1 50 temp=-10.15
Xlna p1 p2 vdd lna
R2 p2 0 50 noisy=0

.control
set num_threads=1
listing e > devices.lst
noise v(p2) Vs1 lin 17 2.40G 2.48G 1
setplot noise1
write noise.raw all
.endc
.end
