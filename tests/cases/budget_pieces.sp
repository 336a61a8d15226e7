budget amplifier, flat core in pieces
* ----------------------------------------------------------------------------
* budget_pieces.sp  budget_flat.sp with nets split as an RC extraction names them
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

* core as an extractor writes it, schematic net names kept
.subckt core rf_in lg_in gate source drain vdd
M1 n3 vcas x 0 nmos_rf w=1u l=0.5u
M2 source x 0 0 nmos_rf w=20u l=1u
M3 xbias/gb xbias/gb 0 0 nmos_rf w=10u l=0.5u
M4 drain__1 vcas__2 xinput/mid 0 nmos_rf w=200u l=0.5u
M5 x gate 0 0 nmos_rf w=1u l=0.5u
M6 n4 gate source 0 pmos_rf w=1u l=0.5u
M7 source__1 gate__1 xinput/mid__1 0 nmos_rf w=200u l=0.5u
M8 drain 0 0 0 nmos_rf w=1u l=0.5u
R1 xbias/filt gate 10meg
R2 vcas 0 30k
R3 xbias/filt__1 gate__2 res_rppd l=50u w=1u
R4 vdd x 100k
R5 xbias/gb xbias/filt res_rppd l=20u w=1u
R6 vdd xbias/gb 20k
R7 vdd n3 100k
R8 n4 0 100k
R9 vdd vcas 10k
C1 rf_in lg_in 10p
C2 vcas 0 10p
C3 xbias/filt 0 10p

* wire pieces
Rw1 drain drain__1 1m
Rw2 vcas vcas__2 1m
Rw3 source source__1 1m
Rw4 gate gate__1 1m
Rw5 xinput/mid xinput/mid__1 1m
Rw6 xbias/filt xbias/filt__1 1m
Rw7 gate gate__2 1m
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
