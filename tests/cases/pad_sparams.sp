6 dB pi pad S-parameters
* ----------------------------------------------------------------------------
* pad_sparams.sp  matched 6 dB pad, 0.1 to 10 GHz
* ----------------------------------------------------------------------------
.param e1=1 e2=0

* pad
* 150 ohm shunt arms and a 37.5 ohm series arm halve the voltage into 50 ohm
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
V1 s1 0 dc 0 ac {e1}
R1 s1 p1 50
X1 p1 p2 pad
R2 p2 s2 50
V2 s2 0 dc 0 ac {e2}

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
.endc
.end
