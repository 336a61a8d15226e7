series R-L coils for nookcoil.coil
* ----------------------------------------------------------------------------
* coil_rl.sp  R-L alone and with shunt C, far port grounded
* ----------------------------------------------------------------------------

* R-L alone
VA1 a1 0 dc 0 ac 1
R1  a1 n1 10
L1  n1 b1 5n
VB1 b1 0 dc 0

* R-L with 0.2 pF from a to ground
VA2 a2 0 dc 0 ac 1
R2  a2 n2 10
L2  n2 b2 5n
C2  a2 0  0.2p
VB2 b2 0 dc 0

.control
set num_threads=1
save v(a1) i(va1) i(vb1) v(a2) i(va2) i(vb2)

* 10 MHz steps, so 2.44 GHz is a sweep point
ac lin 201 1G 3G

let a = v(a1)
let va = i(va1)
let vb = i(vb1)
write coil_rl.raw a va vb
let a = v(a2)
let va = i(va2)
let vb = i(vb2)
write coil_rl_shunt.raw a va vb
.endc
.end
