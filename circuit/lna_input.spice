* ----------------------------------------------------------------------------
* lna_input.spice  cascoded, source-degenerated input device with gain step
* ----------------------------------------------------------------------------
.subckt lna_input gate source drain main_g dump_g vcas vdump vss

* input device
* M1 at 192 um gives gm near 35 mS at 3.2 mA (gm/Id about 11) within 0.24 pF of Cgg.
* It is eight units of four 6 um fingers, four on each side of the replica unit of
* bias_gate. The kit draws one length error for each instance whatever its
* fingers, and a single 32-finger M1 alone set 2.7 % of the core current's sigma.
XM1A mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1B mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1C mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1D mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1E mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1F mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1G mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM1H mid gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* kept cascode
* M2K always conducts, so mid has a path in both modes and the replica MC, one unit
* under vcas, sees the same cascode in either
XM2K drain vcas mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* main cascode
* seven units on main_g; with M2K they are M2's 192 um of the high-gain mode
XM2MA drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2MB drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2MC drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2MD drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2ME drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2MF drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2MG drain main_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* dump group
* Five units against M2K's one send five sixths of M1's signal current to vdump in
* low gain, a step of 20 log 6 = 15.6 dB. Their drains close on vdump's own
* decoupling, not on vdd, which shares the bond wire with the load coil.
XMDA vdump dump_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMDB vdump dump_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMDC vdump dump_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMDD vdump dump_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMDE vdump dump_g mid vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* gate-source trim
* about 0.18 pF on top of M1, so that with Cin the loop resonates with the coils near 2.44 GHz
Xcgs gate source cap_cmim w=11u l=11u
.ends lna_input
