6 dB pi pad noise at 27 C
* ----------------------------------------------------------------------------
* pad_noise_300.sp  matched 6 dB pad, noise at .temp 27
* ----------------------------------------------------------------------------
.temp 27

* pad
.subckt arm a b
Rb1 a m 18.75
Rb2 m b 18.75
.ends
.subckt pad a b
Ra a 0 150
Xarm a b arm
Rc b 0 150
.ends

* ports
Vs1 s1 0 dc 0 ac 1
* ngspice 45 adds TNOM (27 C) to a resistor's own temp in .noise, so temp=-10.15
* holds the port at 290 K.
R1 s1 p1 50 temp=-10.15
X1 p1 p2 pad
R2 p2 0 50 noisy=0

.control
set num_threads=1

* noise with per-device summary
noise v(p2) Vs1 lin 17 2.40G 2.48G 1
setplot noise1
write noise.raw all
.endc
.end
