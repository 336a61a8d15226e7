* ----------------------------------------------------------------------------
* coil_load.spice  6 nH drain load coil, four stacked layers
* ----------------------------------------------------------------------------
* Two turns per layer, 86 um outside, 9.5 um lines at 2 um spacing, on
* TopMetal1, Metal5, Metal4 and Metal3 (55 squares a layer). The narrow thin
* lines and the Metal3 layer near the substrate give the low Q that the tank
* is designed around.
.include coil_stack.spice

.subckt coil_load a b sub
Xstack a b sub coil_stack
* layer inductance, modified Wheeler formula
+ l1=0.405n    l2=0.405n    l3=0.405n    l4=0.405n
* layer resistance, skin effect taken as x1.1 on TopMetal1
+ r1=1.08      r2=4.82      r3=4.82      r4=4.82
+ alpha1=3.7e-3 alpha2=3.5e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
* coupling falls with the gap
+ k12=0.86     k13=0.82     k14=0.78     k23=0.88     k24=0.86     k34=0.90
* via arrays at 9 ohms a via: 12 TopVia1, 16 Via4, 16 Via3, and the three in series
+ rv12=0.75    rv23=0.56    rv34=0.56    rvb=1.87
* interlayer capacitance, turns staggered by half a pitch between layers
+ c12=20f      c23=25f      c34=30f
* substrate under Metal3, split between the ends
+ coxa=40f     coxb=40f
+ rsuba=700    rsubb=700
+ csuba=5f     csubb=5f
.ends coil_load
