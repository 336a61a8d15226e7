* ----------------------------------------------------------------------------
* coil_load.spice  6 nH drain load coil, four stacked layers
* ----------------------------------------------------------------------------
* Narrow TopMetal1 turns carry most of the inductance, and one narrow turn on
* each of Metal5, Metal4 and Metal3 adds the loss that sets the tank's low Q.
* The Metal5 and Metal3 turns sit 4.5 um inside the Metal4 turn, half a pitch,
* so each thin pair overlaps by 2.5 um.
*
* Layer       Turns  Outside  Inside  Line    Space
* TopMetal1     3    100 um   71 um   3.5 um  2 um
* Metal5        1     91 um   77 um   7 um
* Metal4        1    100 um   86 um   7 um
* Metal3        1     91 um   77 um   7 um

.subckt coil_load a b sub
Xstack a b sub coil_stack
* layer inductance
+ l1=1.54n       $ 3 turns, 100 um outside, 71 um inside
+ l2=0.201n      $ 1 turn, 91 um outside, 77 um inside
+ l3=0.227n      $ 1 turn, 100 um outside, 86 um inside
+ l4=0.201n      $ 1 turn, 91 um outside, 77 um inside
* layer resistance
+ r1=6.76        $ 18 mohm x 293 squares x 1.28
+ r2=4.47        $ 88 mohm x 48.0 squares x 1.06
+ r3=4.95        $ 88 mohm x 53.1 squares x 1.06
+ r4=4.47        $ 88 mohm x 48.0 squares x 1.06
+ alpha1=3.7e-3 alpha2=3.5e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
* coupling
+ k12=0.808      k13=0.739      k14=0.707
+ k23=0.738      k24=0.816      k34=0.738
* vias
+ rv12=0.244     $ 9 TopVia1 where the 3.5 um line lands
+ rv23=0.0378    $ 238 Via4 in the 7 um lines
+ rv34=0.0378    $ 238 Via3 in the 7 um lines
+ rvb=0.121      $ 238 Via3, 238 Via4 and 49 TopVia1 up to the pin
* interlayer capacitance
+ c12=19.7f      $ 1352 um2 x 42.5 aF/um2 x 1.5 x 0.229
+ c23=22.6f      $ 885 um2 x 68 aF/um2 x 1.5 x 0.250
+ c34=22.6f      $ 885 um2 x 68 aF/um2 x 1.5 x 0.250
+ c13=25.2f      $ 1351 um2 x 19.4 aF/um2 x 1.5 x 0.640, outside the Metal5 turn
+ c24=22.7f      $ 1467 um2 x 23.2 aF/um2 x 1.5 x 0.444, inside the Metal4 turn
+ c14=0          $ Metal5 and Metal4 cover Metal3
* oxide and substrate, uncovered 888 um2 of TopMetal1 at 5.98 aF/um2, 1719 um2
* of Metal4 at 9.48 aF/um2 and 2352 um2 of Metal3 at 12.7 aF/um2, times 1.5
+ coxa=4.7f      $ weighted 0.343, 0.065 and 0.009
+ coxb=53.0f     $ weighted 0.176, 0.565 and 0.843
+ rsuba=3.13k    $ 50 ohm cm / (4 x 39.9 um)
+ rsubb=3.13k
+ csuba=16.5f    $ 50 ohm cm x 11.7 eps0 / 3.13 kohm
+ csubb=16.5f
.ends coil_load
