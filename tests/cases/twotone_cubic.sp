cubic transconductor driven by two -30 dBm tones
* ----------------------------------------------------------------------------
* twotone_cubic.sp  intermodulation of a known stage
* ----------------------------------------------------------------------------
.param pin=-30
.param emf={sqrt(8*50*pow(10,(pin-30)/10))}

* ports
Vs1 s1 s0 dc 0 sin(0 {emf} 2.440G)
Vs0 s0 0 dc 0 sin(0 {emf} 2.441G)
R1 s1 p1 50
R2 p2 0 50

* stage
Rin p1 0 50
Bgm p2 0 i = 0.1*v(p1) - 20*v(p1)*v(p1)*v(p1)
Rout p2 0 50

.option reltol=1e-7 vntol=1e-12

.control
set num_threads=1
save v(s1) v(p2)
tran 5p 1.06u 50n 5p
write twotone.raw v(s1) v(p2)
.endc
.end
