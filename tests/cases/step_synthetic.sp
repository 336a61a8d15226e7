synthetic gain step for the step figures
* ----------------------------------------------------------------------------
* step_synthetic.sp  tone envelope with known settling in each direction
* ----------------------------------------------------------------------------
* The request rises at 60 ns and falls at 260 ns. The output falls 15 dB after
* a 50 ns delay with a 10 ns time constant, and rises back after 30 ns with
* 20 ns. The supply draws 4 mA in high gain and 3.9 mA in low gain, with a
* 2 mA tone on top, and vcas sits at 1 V with a 12 mV bump at 150 ns and a
* 20 mV dip at 10 ns, before the request.
.param emf=50.2e-3
.param high={emf/2*pow(10,14.7/20)}
.param low={emf/2*pow(10,-0.3/20)}

Vs1 s1 0 sin(0 {emf} 2.44G)
B2 p2 0 v = sin(2*pi*2.44e9*time) * (time < 110n ? high : (time < 290n ?
+ low + (high - low)*exp(-(time - 110n)/10n) : high - (high - low)*exp(-(time - 290n)/20n)))
Vrequest request 0 pwl(0 0 60n 0 60.2n 1.2 260n 1.2 260.2n 0)

Vdd vdd 0 1.2
Bload vdd 0 i = (time < 110n || time > 290n ? 4m : 3.9m) + 2m*sin(2*pi*2.44e9*time)

.subckt core out
Vcas vcas 0 pwl(0 1 9n 1 10n 0.98 11n 1 149n 1 150n 1.012 151n 1)
Rout vcas out 1k
.ends core
Xcore cas core

.control
set num_threads=1
tran 10p 460n 0 10p
write step.raw v(s1) v(p2) i(vdd) v(request) v(xcore.vcas)
.endc
.end
