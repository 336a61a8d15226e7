coils bench of nookcoil-lna
* ----------------------------------------------------------------------------
* coils.sp  y11 and y12 of each coil, far port grounded
* ----------------------------------------------------------------------------
.include circuit/coil_stack.spice
.include circuit/coil_gate.spice
.include circuit/coil_source.spice
.include circuit/coil_load.spice

* gate coil
VAG ag 0 dc 0 ac 1
XLG ag bg 0 coil_gate
VBG bg 0 dc 0

* source coil
VAS as 0 dc 0 ac 1
XLS as bs 0 coil_source
VBS bs 0 dc 0

* load coil
VAL al 0 dc 0 ac 1
XLL al bl 0 coil_load
VBL bl 0 dc 0

.control
set num_threads=1
save v(ag) i(vag) i(vbg) v(as) i(vas) i(vbs) v(al) i(val) i(vbl)
ac dec 100 0.1G 20G

* each coil written as v(a), i(va) and i(vb), the names that nookcoil.coil reads
let a = v(ag)
let va = i(vag)
let vb = i(vbg)
write coil_gate.raw a va vb
let a = v(as)
let va = i(vas)
let vb = i(vbs)
write coil_source.raw a va vb
let a = v(al)
let va = i(val)
let vb = i(vbl)
write coil_load.raw a va vb
.endc
.end
