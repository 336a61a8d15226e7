model ports bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_ports.sp  compiled model between 50 ohm ports
* ----------------------------------------------------------------------------
* nookcoil.modelbench writes model_card.spice, the fitted .model line, and
* compiles lna.osdi into the run folder before it runs this deck.
.include model_card.spice

V1 s1 0 dc 0 ac 1
R1 s1 p1 50
N1 p1 p2 0 lna_fit
R2 p2 0 50

.control
pre_osdi lna.osdi
set num_threads=1
ac lin 9 2.40G 2.48G
write ports.raw v(p1) v(p2)
.endc
.end
