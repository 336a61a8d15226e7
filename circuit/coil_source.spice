* ----------------------------------------------------------------------------
* coil_source.spice  0.45 nH source coil, two stacked layers
* ----------------------------------------------------------------------------
* One turn per layer, 100 um outside, 24 um lines, on TopMetal2 and TopMetal1
* (13 squares a layer). The four-layer stack is not used here because one
* turn of a thin metal alone would take most of the loss allowed at Q = 10.
* Layer 1 starts at port a, the turn on TopMetal1 comes back round under it,
* and a via array brings its end up to the pin at port b.

.subckt coil_source a b sub
* layer inductance, modified Wheeler formula
+ l1=120p      l2=120p
* layer resistance, skin effect taken as x1.25 on TopMetal2 and x1.1 on TopMetal1
+ r1=0.175     r2=0.25
+ alpha1=3.8e-3 alpha2=3.7e-3 alphav=3.5e-3
+ k12=0.85
* 68 TopVia2 at 9 ohms a via, under the full line width
+ rv12=0.132   rvb=0.132
* interlayer capacitance, thick dielectric between the top metals
+ c12=30f
* substrate under TopMetal1, split between the ends
+ coxa=25f     coxb=25f
+ rsuba=400    rsubb=400
+ csuba=3f     csubb=3f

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

* oxide and substrate, half of the coil at each end
COXA a    ua    {coxa}
RSUA ua   sub   {rsuba}
CSUA ua   sub   {csuba}
COXB b    ub    {coxb}
RSUB ub   sub   {rsubb}
CSUB ub   sub   {csubb}
.ends coil_source
