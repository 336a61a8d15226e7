* ----------------------------------------------------------------------------
* coil_stack.spice  four-layer stacked spiral, lumped
* ----------------------------------------------------------------------------
* Layer 1 is the top layer and starts at port a. Each layer turns the other way
* from the one above, so the spiral descends layer by layer and ends on layer 4
* at the outer edge, where a via stack brings it back up to port b.
*
* An interlayer capacitor spans both layers of its pair, from the start of the
* upper layer to the end of the lower one, because overlapping turns see the
* largest voltage there and none at the via between them. Each value is one
* third of the plate capacitance, since that voltage falls linearly along the
* overlap.
*
* Layer and via resistances are given at 27 C and follow the metal's
* temperature coefficient through alpha (1/K).

.subckt coil_stack a b sub
+ l1=0.6n    l2=0.6n    l3=0.6n    l4=0.6n
+ r1=1       r2=1       r3=5       r4=5
+ alpha1=3.8e-3 alpha2=3.7e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
+ k12=0.8    k13=0.7    k14=0.6    k23=0.8    k24=0.7    k34=0.8
+ rv12=0.4   rv23=0.4   rv34=0.2   rvb=1
+ c12=10f    c23=15f    c34=20f
+ coxa=10f   coxb=20f
+ rsuba=1k   rsubb=1k
+ csuba=2f   csubb=4f

* layer 1
R1  a     m1    {r1}   tc1={alpha1}
L1  m1    e1    {l1}
RV1 e1    s2    {rv12} tc1={alphav}

* layer 2
R2  s2    m2    {r2}   tc1={alpha2}
L2  m2    e2    {l2}
RV2 e2    s3    {rv23} tc1={alphav}

* layer 3
R3  s3    m3    {r3}   tc1={alpha3}
L3  m3    e3    {l3}
RV3 e3    s4    {rv34} tc1={alphav}

* layer 4 and exit via stack
R4  s4    m4    {r4}   tc1={alpha4}
L4  m4    e4    {l4}
RVB e4    b     {rvb}  tc1={alphav}

* mutual coupling
K12 L1 L2 {k12}
K13 L1 L3 {k13}
K14 L1 L4 {k14}
K23 L2 L3 {k23}
K24 L2 L4 {k24}
K34 L3 L4 {k34}

* interlayer capacitance
C12 a     e2    {c12}
C23 s2    e3    {c23}
C34 s3    e4    {c34}

* oxide and substrate, half of the stack at each end
COXA a    ua    {coxa}
RSUA ua   sub   {rsuba}
CSUA ua   sub   {csuba}
COXB b    ub    {coxb}
RSUB ub   sub   {rsubb}
CSUB ub   sub   {csubb}
.ends coil_stack
