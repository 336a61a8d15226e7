cubic transconductor driven at -20 dBm
* ----------------------------------------------------------------------------
* sweep_cubic.sp  gain at one input level of a known stage
* ----------------------------------------------------------------------------
.param pin=-20
.param emf={sqrt(8*50*pow(10,(pin-30)/10))}

* ports
Vs1 s1 0 dc 0 sin(0 {emf} 2.44G)
R1 s1 p1 50
R2 p2 0 50

* stage
Rin p1 0 50
Bgm p2 0 i = 0.1*v(p1) - 20*v(p1)*v(p1)*v(p1)
Rout p2 0 50

.option reltol=1e-7 vntol=1e-12

.control
set num_threads=1
tran 5p 101n 0 5p
write sweep.raw v(s1) v(p2)
.endc
.end
