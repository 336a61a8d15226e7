synthetic static runs for the step figures
* ----------------------------------------------------------------------------
* step_static.sp  S21 of 14.5 dB and 0 dB at 2.44 GHz
* ----------------------------------------------------------------------------
.param gain={pow(10,14.5/20)/2}
Vs1 s1 0 dc 0 ac 1
E2 p2 0 s1 0 {gain}
R2 p2 0 50

.control
set num_threads=1
ac lin 1 2.44G 2.44G
write step_ac_high.raw v(p2)
alterparam gain=0.5
reset
ac lin 1 2.44G 2.44G
write step_ac_low.raw v(p2)
.endc
.end
