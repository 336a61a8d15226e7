* ----------------------------------------------------------------------------
* coil_gate.spice  9 nH gate coil, four stacked layers
* ----------------------------------------------------------------------------
* Two turns per layer, 140 um outside, 18 um lines at 2 um spacing, on
* TopMetal2, TopMetal1, Metal5 and Metal4 (45 squares a layer).
.include coil_stack.spice

.subckt coil_gate a b sub
Xstack a b sub coil_stack
* layer inductance, modified Wheeler formula
+ l1=0.593n    l2=0.593n    l3=0.593n    l4=0.593n
* layer resistance, skin effect taken as x1.25 on TopMetal2 and x1.1 on TopMetal1
+ r1=0.62      r2=0.90      r3=3.99      r4=3.99
+ alpha1=3.8e-3 alpha2=3.7e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
* coupling falls with the gap, thinnest dielectric between Metal5 and Metal4
+ k12=0.82     k13=0.78     k14=0.74     k23=0.88     k24=0.84     k34=0.90
* via arrays at 9 ohms a via: 24 TopVia2, 24 TopVia1, 48 Via4, and the three in series
+ rv12=0.375   rv23=0.375   rv34=0.19    rvb=0.94
* interlayer capacitance, turns staggered by half a pitch between layers
+ c12=15f      c23=25f      c34=30f
* substrate under Metal4, split between the ends
+ coxa=20f     coxb=20f
+ rsuba=400    rsubb=400
+ csuba=5f     csubb=5f
.ends coil_gate
