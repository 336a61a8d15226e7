* ----------------------------------------------------------------------------
* coil_stack.spice  four-layer stacked spiral, lumped
* ----------------------------------------------------------------------------
* Layer 1 is the top layer and starts at port a. Each layer turns the other way
* from the one above, so the spiral descends layer by layer and ends on layer 4
* at the outer edge, where a via stack brings it back up to port b.
*
* Values follow from the stated geometry and the SG13G2 Process Specification
* Rev. 1.2. Layer inductance is the modified Wheeler formula, and the coupling
* factors come from Neumann integrals over the turns with every line cut into
* filaments of 1 um or less. Series resistance is sheet resistance (section
* 2.13) times squares times the skin factor t / (2 d (1 - exp(-t / 2 d))) at
* 2.44 GHz: 1.46 on TopMetal2, 1.28 on TopMetal1, 1.06 on Metal3 to Metal5.
* A via counts 1.1 ohm on TopVia2, 2.2 ohm on TopVia1 and 9 ohm on Via2 to Via4
* (section 2.14). Resistances are given at 27 C and follow the metal's
* temperature coefficient through alpha (1/K).
*
* Plate capacitance uses the area capacitances of section 2.17 plus 50 % for
* fringe. A layer that faces a non-adjacent one through a gap in the layers
* between gets 36.5 aF/um divided by the oxide between them, which is the
* product that every pair in section 2.17 gives with the thicknesses of
* section 2.16. Capacitance to substrate is Metal1-Substrate (37 aF/um2 over
* 1.04 um of ILD0 and STI) scaled to the height of the layer: 12.7 aF/um2 for
* Metal3, 9.48 for Metal4, 7.56 for Metal5, 5.98 for TopMetal1 and 3.43 for
* TopMetal2. Only metal not covered by a lower layer counts.
*
* Each capacitor stores the energy of the distributed capacitance it stands
* for, with equal volts per turn. An interlayer capacitor spans its pair from
* the start of the upper layer to the end of the lower one. Its value is the
* plate capacitance times a weight, the mean square of the voltage between
* facing turns over the square of the voltage across the capacitor, which is
* near one third when both layers have the same turns. The oxide capacitor at
* each end is weighted the same way with the other end grounded, so the low
* layers load mostly port b. Lateral capacitance between turns of one layer
* sees a single turn's voltage and is left out.
*
* Below each end, the substrate is the spreading resistance rho / 4 r of a disk
* of half the footprint into 50 ohm cm bulk (section 2.13), in parallel with
* rho eps_si / R.

.subckt coil_stack a b sub
+ l1=0.6n    l2=0.6n    l3=0.6n    l4=0.6n
+ r1=1       r2=1       r3=5       r4=5
+ alpha1=3.8e-3 alpha2=3.7e-3 alpha3=3.5e-3 alpha4=3.5e-3 alphav=3.5e-3
+ k12=0.8    k13=0.7    k14=0.6    k23=0.8    k24=0.7    k34=0.8
+ rv12=0.1   rv23=0.1   rv34=0.1   rvb=0.1
+ c12=10f    c23=10f    c34=10f    c13=0      c24=0      c14=0
+ coxa=10f   coxb=10f
+ rsuba=3k   rsubb=3k
+ csuba=17f  csubb=17f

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

* interlayer capacitance, neighbours
C12 a     e2    {c12}
C23 s2    e3    {c23}
C34 s3    e4    {c34}

* interlayer capacitance, through gaps in the layers between
C13 a     e3    {c13}
C24 s2    e4    {c24}
C14 a     e4    {c14}

* oxide and substrate at each end
COXA a    ua    {coxa}
RSUA ua   sub   {rsuba}
CSUA ua   sub   {csuba}
COXB b    ub    {coxb}
RSUB ub   sub   {rsubb}
CSUB ub   sub   {csubb}
.ends coil_stack
