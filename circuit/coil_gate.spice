* ----------------------------------------------------------------------------
* coil_gate.spice  8.7 nH gate coil, four stacked layers
* ----------------------------------------------------------------------------
* The two top metals carry most of the turns and the thin layers one wide turn
* each, under the outer turns, so that the thin-oxide pairs see little voltage.
* The turns on TopMetal1 sit 3.5 um inside those on TopMetal2, half a pitch,
* so each line overlaps its neighbours above by 1.5 um at each edge.
*
* Layer       Turns  Outside  Inside  Line    Space
* TopMetal2     3    105 um   67 um    5 um   2 um
* TopMetal1     3     98 um   60 um    5 um   2 um
* Metal5        1    105 um   67 um   19 um
* Metal4        1    105 um   67 um   19 um

.subckt coil_gate a b sub
Xstack a b sub coil_stack
* layer inductance
+ l1=1.42n       $ 3 turns, 105 um outside, 67 um inside
+ l2=1.26n       $ 3 turns, 98 um outside, 60 um inside
+ l3=0.157n      $ 1 turn, 105 um outside, 67 um inside
+ l4=0.157n      $ 1 turn, 105 um outside, 67 um inside
* layer resistance
+ r1=3.31        $ 11 mohm x 206 squares x 1.46
+ r2=4.37        $ 18 mohm x 190 squares x 1.28
+ r3=1.69        $ 88 mohm x 18.1 squares x 1.06
+ r4=1.69        $ 88 mohm x 18.1 squares x 1.06
+ alpha1=3.8e-3 alpha2=3.7e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
* coupling
+ k12=0.744      k13=0.678      k14=0.645
+ k23=0.866      k24=0.817      k34=0.948
* vias
+ rv12=0.275     $ 4 TopVia2 where the 5 um lines cross
+ rv23=0.088     $ 25 TopVia1 under the 5 um line
+ rv34=0.005     $ 1794 Via4 in the 19 um line
+ rvb=0.0231     $ 1794 Via4, 484 TopVia1 and 81 TopVia2 up to the pin
* interlayer capacitance
+ c12=16.1f      $ 2475 um2 x 13 aF/um2 x 1.5 x 0.334
+ c23=47.3f      $ 3851 um2 x 42.5 aF/um2 x 1.5 x 0.193
+ c34=167f       $ 6536 um2 x 68 aF/um2 x 1.5 x 0.250
+ c13=10.1f      $ 1421 um2 x 6.46 aF/um2 x 1.5 x 0.735, in the TopMetal1 gaps
+ c24=0          $ Metal5 covers Metal4
+ c14=0
* oxide and substrate, uncovered 889 um2 of TopMetal1 at 5.98 aF/um2 and
* 6536 um2 of Metal4 at 9.48 aF/um2, times 1.5
+ coxa=3.0f      $ weighted 0.318 and 0.005
+ coxb=83.3f     $ weighted 0.193 and 0.880
+ rsuba=2.98k    $ 50 ohm cm / (4 x 41.9 um)
+ rsubb=2.98k
+ csuba=17.4f    $ 50 ohm cm x 11.7 eps0 / 2.98 kohm
+ csubb=17.4f
.ends coil_gate
