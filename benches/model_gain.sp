model gain bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_gain.sp  single tone on the compiled model, level in steps
* ----------------------------------------------------------------------------
* nookcoil.modelbench writes model_card.spice and envelope.spice and compiles
* lna.osdi into the run folder before it runs this deck.
.include model_card.spice
.include envelope.spice

B1 s1 0 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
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
tran 5p 114.76n 0 5p
write gain.raw v(s1) v(p2)
.endc
.end
