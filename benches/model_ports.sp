model ports bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_ports.sp  compiled model between 50 ohm ports
* ----------------------------------------------------------------------------
* nookcoil.modelbench writes model_card.spice, the fitted .model line, and
* compiles lna.osdi into the run folder before it runs this deck.
.include model_card.spice

* driven at port 1
V1 s1 0 dc 0 ac 1
R1 s1 p1 50
N1 p1 p2 0 lna_fit
R2 p2 0 50

* driven at port 2
V2 s2 0 dc 0 ac 1
R4 s2 q2 50
N2 q1 q2 0 lna_fit
R3 q1 0 50

.control
pre_osdi lna.osdi
set num_threads=1
op
ac lin 9 2.40G 2.48G
write ports.raw v(p1) v(p2) v(q2)
.endc
.end
