model tone bench of nookcoil-lna
* ----------------------------------------------------------------------------
* model_tone.sp  short two-tone on the compiled model
* ----------------------------------------------------------------------------
* nookcoil.modelbench writes model_card.spice with the fitted nonlinear terms,
* compiles lna.osdi into the run folder and sets pin before it runs this deck.
.include model_card.spice

* two tones of pin dBm each, available from 50 ohm
.param pin=-38
.param emf={sqrt(8*50*pwr(10, (pin-30)/10))}

V1 s1 0 dc 0 sin(0 {emf} 2.44G)
V2 s2 s1 dc 0 sin(0 {emf} 2.45G)
R1 s2 p1 50
N1 p1 p2 0 lna_fit
R2 p2 0 50

* The products sit a few uV above ngspice's 1 uV default vntol, which left
* them off by several percent, so Newton steps are held to 1 nV.
.option method=gear reltol=1e-4 vntol=1e-9
.control
pre_osdi lna.osdi
set num_threads=1
tran 5p 160n 0 5p
write model_twotone.raw v(p2)
.endc
.end
