square-law transconductor driven by a -22 dBm tone
* ----------------------------------------------------------------------------
* tone_square.sp  second harmonic of a known stage
* ----------------------------------------------------------------------------

* ports
Vs1 s1 0 dc 0 ac 1 sin(0 50.2m 2.44G)
R1 s1 p1 50
R2 p2 0 50

* stage
* A square term adds a second harmonic of 0.5 g2 A^2 and leaves the fundamental alone.
Rin p1 0 50
Bgm p2 0 i = 0.1*v(p1) + 0.4*v(p1)*v(p1)
Rout p2 0 50

.option reltol=1e-7 vntol=1e-12

.control
set num_threads=1

* small signal
ac lin 1 2.44G 2.44G
write tone_ac.raw v(p2)

* large signal
tran 5p 101n 0 5p
write tone.raw v(s1) v(p2)
.endc
.end
