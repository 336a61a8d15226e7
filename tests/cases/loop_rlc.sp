second-order supply step response
* ----------------------------------------------------------------------------
* loop_rlc.sp  series R-L into shunt R-C, read through a sense source
* ----------------------------------------------------------------------------

* 30 mV step down in 4 ns
Vdd vdd 0 pwl(0 1.2 100n 1.2 104n 1.17)

* network under test
* omega0^2 = (1 + Rs/Rl)/(Ls C) and 2 zeta omega0 = Rs/Ls + 1/(Rl C), so zeta is 0.294
Ls vdd n1 1u
Rs n1 m 16.5
C m 0 1n
Rl m sense 400
Vsense sense 0 0

.control
set num_threads=1
tran 0.5n 1.5u 0 0.5n
write loop.raw v(vdd) i(vsense)
.endc
.end
