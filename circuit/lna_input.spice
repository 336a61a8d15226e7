* ----------------------------------------------------------------------------
* lna_input.spice  cascoded, source-degenerated input device
* ----------------------------------------------------------------------------
.subckt lna_input gate source drain vcas vss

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

* cascode
* M2 matches M1 in width so that the replica scales 1:8 for both
XM2 drain vcas mid vss sg13_lv_nmos w=192u l=0.13u ng=32
+ as=38.3p ad=36.5p ps=216.8u pd=204.2u

* gate-source trim
* about 0.18 pF on top of M1, so that with Cin the loop resonates with the coils near 2.44 GHz
Xcgs gate source cap_cmim w=11u l=11u
.ends lna_input
