* ----------------------------------------------------------------------------
* coil_source.spice  0.47 nH source coil, two stacked layers
* ----------------------------------------------------------------------------
* One turn on each of TopMetal2 and TopMetal1, 90 um outside, 57 um inside,
* 16.5 um lines, one above the other. The four-layer stack is not used here
* because one turn of a thin metal alone would take most of the loss allowed
* at Q = 10. Layer 1 starts at port a, the turn on TopMetal1 comes back round
* under it, and a via array brings its end up to the pin at port b. Values
* follow the rules given in coil_stack.spice.

.subckt coil_source a b sub
* layer inductance
+ l1=134p        $ 1 turn, 90 um outside, 57 um inside
+ l2=134p        $ 1 turn, 90 um outside, 57 um inside
* layer resistance
+ r1=0.286       $ 11 mohm x 17.8 squares x 1.46
+ r2=0.411       $ 18 mohm x 17.8 squares x 1.28
+ alpha1=3.8e-3 alpha2=3.7e-3 alphav=3.5e-3
* coupling
+ k12=0.742
* vias
+ rv12=0.0172    $ 64 TopVia2 where the lines cross
+ rvb=0.0172     $ 64 TopVia2 up to the pin
* interlayer capacitance
+ c12=23.7f      $ 4851 um2 x 13 aF/um2 x 1.5 x 0.250
* oxide and substrate, 4851 um2 of TopMetal1 at 5.98 aF/um2, times 1.5
+ coxa=3.6f      $ weighted 0.083
+ coxb=25.4f     $ weighted 0.583
+ rsuba=3.48k    $ 50 ohm cm / (4 x 35.9 um)
+ rsubb=3.48k
+ csuba=14.9f    $ 50 ohm cm x 11.7 eps0 / 3.48 kohm
+ csubb=14.9f

* layer 1, TopMetal2
R1  a     m1    {r1}   tc1={alpha1}
L1  m1    e1    {l1}
RV1 e1    s2    {rv12} tc1={alphav}

* layer 2, TopMetal1, and exit via
R2  s2    m2    {r2}   tc1={alpha2}
L2  m2    e2    {l2}
RVB e2    b     {rvb}  tc1={alphav}

* coupling and interlayer capacitance
K12 L1 L2 {k12}
C12 a     e2    {c12}

* oxide and substrate at each end
COXA a    ua    {coxa}
RSUA ua   sub   {rsuba}
CSUA ua   sub   {csuba}
COXB b    ub    {coxb}
RSUB ub   sub   {rsubb}
CSUB ub   sub   {csubb}
.ends coil_source
