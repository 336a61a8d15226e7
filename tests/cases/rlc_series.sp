series RLC between the ports
* ----------------------------------------------------------------------------
* rlc_series.sp  series R-L-C two-port, 0.1 to 10 GHz
* ----------------------------------------------------------------------------
.param e1=1 e2=0 rs=10

* ports
V1 s1 0 dc 0 ac {e1}
R1 s1 p1 50
R2 p2 s2 50
V2 s2 0 dc 0 ac {e2}

* network under test
Rs p1 n1 {rs}
Ls n1 n2 5n
Cs n2 p2 0.85p

.control
set num_threads=1

* port 1 driven
ac dec 200 0.1G 10G
write sp1.raw v(p1) v(p2)

* port 2 driven
alterparam e1=0
alterparam e2=1
reset
ac dec 200 0.1G 10G
write sp2.raw v(p1) v(p2)

* both gains at 2.44 GHz, port 1 driven
alterparam e1=1
alterparam e2=0
reset
ac lin 1 2.44G 2.44G
write step_high.raw v(p2)
alterparam rs=40
reset
ac lin 1 2.44G 2.44G
write step_low.raw v(p2)
.endc
.end
