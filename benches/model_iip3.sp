model IIP3 bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_iip3.sp  long two-tone on the compiled model, as the twotone bench
* ----------------------------------------------------------------------------
* nookcoil.modelbench copies a corner's fitted model_card.spice and compiles
* lna.osdi into the run folder before it runs this deck.
.include model_card.spice

* read at the level of model_tone's fit; at -30 dBm the bounds' fifth order
* already adds to the products
.param pin=-38
.param emf={sqrt(8*50*pow(10,(pin-30)/10))}

* ports and model
* pin is the available power of each tone
Vs1 s1 s0 dc 0 sin(0 {emf} 2.440G)
Vs0 s0 0 dc 0 sin(0 {emf} 2.441G)
R1 s1 p1 50
N1 p1 p2 0 lna_fit
R2 p2 0 50

* The products sit a few uV above ngspice's 1 uV default vntol, which left
* them off by several percent, so Newton steps are held to 1 nV.
.option method=gear reltol=1e-4 vntol=1e-9
.control
pre_osdi lna.osdi
set num_threads=1
save v(s1) v(p2)

* 60 ns to settle, then 1 us holds whole cycles of both tones and of 2.439 and 2.442 GHz
tran 5p 1.06u 50n 5p
write twotone.raw v(s1) v(p2)
.endc
.end
