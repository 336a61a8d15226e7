.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met and how they were mended
.. ----------------------------------------------------------------------------

========================
nookcoil-lna design notes
========================

Each note below records a failure met while the design was built, with its
cause and its fix, or a condition that was checked beside the benches. Figures
name the run that gave them.

1 Port resistor at 317 K in .noise
==================================

The noise bench printed a port noise temperature of 317 K at tt with the port
resistor written as ``temp=16.85``. A bare 50 ohm divider in plain ngspice 45
gave the same 317 K at ``.temp`` of -40, 27 and 85 C, and 290 K with
``.option tnom=0``. ngspice 45 therefore adds TNOM (27 C) to a resistor's own
``temp`` when it computes thermal noise. ``dtemp`` is added to the circuit
temperature, so it would need the corner's temperature, which a deck does not
know. An expression such as ``dtemp={16.85-temper}`` turns the resistor into a
behavioural one that makes no noise at all.

The port resistor is now written with ``temp=-10.15``, which gives 290 K at every
corner. The noise factor itself never depended on it, because the measurement
code takes F as one plus the shares of every device except the port. The
noise bench prints ``port_noise_temp_k`` so that a change of this ngspice
behaviour shows at once, and the matched-attenuator test of the measurement
code checks it.

2 Repeated noise vector names
=============================

The PSP model of sg13_lv_nmos reports its flicker noise twice under one name in
the per-device summary of ``.noise``. spicelib's binary reader rejects a raw
file with a repeated vector name. The reader of the measurement code now copies
the raw file with the repeated names numbered before it is read. The totals per
device are unique and are the only vectors that the noise budget uses.

3 Gate bias stuck off at ss_cold
================================

The first cut of bias_gate held its diode one Vsg above the replica's drain
through a level-shifting pmos. While the replica M_B was off, that pmos passed
only subthreshold current, and at ss_cold the RF gate stayed under 0.11 V for
more than 1 ms, even though the reference itself had started. A kicker pmos
(MK, 1 um by 1 um) now feeds the reference current into the diode node while
the filtered gate is low. Once the gate is up it carries under 2 uA, which
joins the diode's share and left the 1:16 ratio of M1 to M_B of the first
release between 15.6 and 15.8 at the four corners. The replica is 1:8 since
note 9.

4 Reference mirror out of saturation at ss_cold
===============================================

At ss_cold and 1.08 V the output device of the reference mirror had too little
drain-source voltage, so the gate bias followed the supply. The pmos mirror of
bias_ref was doubled in width to bring its overdrive down, which leaves about
0.15 V across the output device there. The reference resistor became 2.46 kohm
to hold the current at about 51 uA a branch.

5 Gain peak below the band
==========================

With the first coil models, S21 peaked near 2.33 GHz at tt and 2.3 GHz at
ss_hot, because the wcs capacitors of the slow corners pull both resonances
down. S21 at 2.44 GHz was 13.05 dB at ss_hot. The gate-source trim capacitor was
cut from 13 um to 11 um square, which moves the input resonance up and raises
Gm, since Gm falls with the capacitance across the gate. S21 at 2.44 GHz became
15.5 dB at tt and 14.0 dB at ss_hot in the same sparams bench, and 15.3 dB and
13.8 dB with the coil models of note 7.

6 Core current over the corners
===============================

The beta multiplier sets a current that falls in the cold, so the core draws
1.9 mA at ss_cold, 3.2 mA at tt and 5.0 mA at ff, 85 C and 1.32 V (startup
bench). gm of M1 is 27.4 mS at ss_cold against 35.8 mS at tt. The cold coils
have less loss, so S21 at ss_cold stays above the ss_hot figure, and the power
row is stated at tt only. No fix was made. A reference with a flatter current
is a candidate for the corner work.

7 Coil capacitances out of step with the coil geometry
======================================================

The first coil models reached their L and Q with interlayer and oxide
capacitances of 15 to 30 fF, while the geometry stated beside them (two turns
of 18 um lines on four fully overlapping layers) gives several hundred fF with
the area capacitances of SG13G2 Process Specification section 2.17. With those
capacitances the same gate coil would have been 16.2 nH with Q 3.4 and a
self-resonance at 3.4 GHz. The coils were laid out again with most turns on
TopMetal2 and TopMetal1, whose pair has the lowest area capacitance, one wide
turn on each thin layer, and staggered turns where thin layers face each other.
Every capacitance now follows from its overlap area, and the gate coil resonates
at 8.6 GHz, the load coil at 10.4 GHz.

The low layers end at port b, so most of the oxide capacitance sits there, and
the gate coil seen from port b had Q 7.4 instead of 9.8. The gate and load
coils are therefore placed with port b at the low-impedance side (lg_in and
vdd), and port a at the gate and the drain.

The source coil has two stacked layers, not four, because one turn of a thin
metal alone would take most of the loss that Q 9.8 allows at 0.47 nH.

8 Crossing runs
===============

Two crossings of the review were first run once with ``signoff sim`` on the
ff_cold corner moved by ``--at`` (ff transistors, bcs passives). At 85 C and
1.08 V the tone bench gave a gain at -22 dBm 0.20 dB under S21, with 5.0 mA in
the core. At 85 C and 1.32 V the startup bench gave an off current of 0.51 uA
and every settle figure under 1e-6 %.

The remaining crossings, ss transistors with bcs passives at 1.08 V and
ff transistors with wcs passives at 1.32 V and -40 C and at 1.08 V and 85 C,
are run by ``make crossings`` from crossings/lna_crossings.toml, which adds
these four corners to lna.toml and lies outside signoff/, so CI does not run
it. Every bench runs once at each crossing. The figures and the status of every
row are in doc/crossings.rst, generated by that run. No block stopped working,
and no row was missed at a crossing where it is stated. The coil Q rows are
stated at 27 C and read above their bounds at -40 C, because the metal's
resistance falls in the cold.

The bias of note 9 draws more current and has wider devices, so the two
earlier crossings were run again with ``signoff sim --at`` at commit
91e205e. At ff, 85 C and 1.32 V the off current is 0.65 uA with bcs passives
and with wcs passives, against 0.51 uA before, and remains the figure
closest to its limit of 1 uA. At ff, 85 C and 1.08 V the gain at -22 dBm is
0.20 dB under S21.

9 Core current spread under mismatch
====================================

Over 16 mismatch samples at tt the first release drew 3.00 to 3.79 mA in the
core (sigma 7.7 %), and S21 spanned 15.03 to 15.89 dB. The device groups were
separated with ``python3 tools/bias_study.py mismatch --samples 32``, which runs
the core with the kit's mismatch switched on in one group at a time (mm_ok=0
on every other device). The table below gives the core current's sigma over
its mean for each group, before the repair (circuits of commit 8b22c59) and
after it (commit 91e205e), both on the schematic at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Group
     - Before (%)
     - After (%)
   * - M1 and M_B together
     - 4.91
     - 2.70
   * - M_B alone
     - 4.20
     - 2.16
   * - M1 alone
     - 2.65
     - 1.14
   * - reference pair MN1, MN2 and R1
     - 2.22
     - 1.24
   * - reference mirror MP1 to MP3
     - 1.06
     - 1.07
   * - level shifter MS and diode MT
     - 1.10
     - 0.67
   * - cascode replica MC
     - 0.31
     - 0.26
   * - cascode M2
     - 0.10
     - 0.10
   * - kicker MK
     - 0.00
     - 0.00
   * - every device
     - 6.59
     - 2.47

The dominant pair was M1 against the replica M_B. The kit draws one length
error of 2 nm for each instance, whatever its width and fingers, so a single
32-finger M1 and a single 2-finger M_B each carried about 2.3 % from length
alone, and M_B's threshold error (3.1 mV at 12 um by 0.13 um) added about 3 %.
M1 is now eight units of four 6 um fingers, and M_B is four single-finger
units of 6 um at a ratio of 1:8, with MC at 24 um to match. The units are to be
interleaved in the layout. The diode MT stays at 1.5 um, now 1:16 of M_B, so
its own error reaches M_B's current divided by 17. The reference pair moved
from 1 um to 2 um length at the same W/L, and MP3 grew to 35 fingers to feed
the larger replica. The bias current rose from 0.33 to 0.53 mA at tt.

In ``signoff sim signoff/lna.toml startup --corner tt --samples 16`` (commit
91e205e) the core current spans 3.06 to 3.35 mA, sigma 2.5 %, and the own row
core_current_spread holds sigma over mean under 4 % at tt. The larger source
area of the eight units moved S21 at tt from 15.29 to 14.98 dB and S11 from
-17.1 to -19.9 dB.

10 Stability of the gate-bias loop
==================================

The replica stack of bias_gate (MC, M_B, the level shifter MS, the diode MT and
the kicker MK) is a feedback loop. Its return ratio, taken on the schematic with
a series source between gb and the M_B gates in a private copy of the blocks
(``python3 tools/bias_study.py loop-gain``, commit 91e205e circuits), is a
schematic design figure only, since that copy is never extracted. The table
below gives it at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 25

   * - Corner
     - Return ratio at 10 kHz
     - Unity gain (MHz)
     - Phase margin (deg)
   * - tt
     - 13.2
     - 1050
     - 69.3
   * - ss_hot
     - 9.7
     - 855
     - 82.0
   * - ss_cold
     - 11.0
     - 718
     - 82.3
   * - ff_cold
     - 14.9
     - 1103
     - 66.8

The loop bench reaches the real core through vdd, a net that the extracted
netlist keeps. vdd steps by 30 mV in 4 ns, down at tt and ff_cold and up at the
ss corners, so that it stays within 1.08 to 1.32 V. vcas follows vdd, so the
step reaches MC's gate, and the core current is read through the source coil's
return. M1's drain follows vcas at once, so the core current jumps by direct
feedthrough within about 6 ns, before the 15 ns filter and the 54 ns gate pole
let the loop correct it. The bench therefore reads the overshoot and the ratio
of successive peaks from 10 ns after the edge, beyond a band of 1 % of the
settled change, and the first excursion (the feedthrough) is only printed.
A settled change under 0.2 % of the core current, a dead core or a window that
never settles prints the failing values, so a step that never reached the loop
cannot pass. Rows loop_step, loop_overshoot and loop_ringing hold these at
every corner.

The core current sees the loop only through the filter and the gate pole, so
fast ringing inside the replica is strongly attenuated before it reaches the
figures. Capacitors added to gb in a private copy rang at gb and left the
figures unchanged, and only 10 pF on iin with 100 pF on gb brought the
overshoot to 30 %. The return ratio above is therefore the figure that judges
the loop's own margin on the schematic.

11 Start-up time
================

The 2 us reading of the startup bench hides how close the start-up is to its
limit, so the bench also prints settle_time_us, the time after the 100 ns ramp
at which the core and bias currents enter and stay within 2 % of their final
values, and enable_settle_time_us, the same after en rises. A dead start
prints 1000 us. The slowest corner is ss_cold, where the currents settle about
0.85 us after the ramp, 1.15 us before the reading.

12 Integration conditions
=========================

The benches hold vdd and vss ideal, while the load coil returns its RF current
through vdd and the source coil through vss. The package bench repeats the
S-parameter run with vdd through a bond wire of 1 nH and 0.5 ohm, with only the
core's own decoupling, and takes a ground-return inductance in series with the
source coil (lret) and a pad and ESD capacitance at rf_in (cpad) as parameters.
The table below gives the runs of ``signoff sim signoff/lna.toml package``
(``--at`` for lret and cpad) at commit 91e205e, on the schematic. The bond wire
is in every row except the first, which is the sparams bench.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 12

   * - Condition at tt
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - K least
   * - ideal supply
     - 14.98
     - -19.9
     - -19.0
     - 4.35
   * - bond wire
     - 15.40
     - -23.2
     - -9.7
     - 3.68
   * - bond wire, 0.1 nH return
     - 14.98
     - -26.5
     - -9.7
     - 3.95
   * - bond wire, 0.2 nH return
     - 14.58
     - -22.8
     - -9.8
     - 4.15
   * - bond wire, 150 fF pad
     - 15.39
     - -19.1
     - -9.5
     - 3.68

The bond wire moves S21 at 2.44 GHz by +0.42, +0.43, +0.24 and +0.43 dB at tt,
ss_hot, ss_cold and ff_cold, under 0.5 dB, and K stays at 2.86 or more at every
corner, so no decoupling was added to the core. S22 degrades to -7.2 dB at
ss_cold, which no row bounds. Without the bond wire, 0.1 and 0.2 nH of ground
return cut S21 by 0.43 and 0.85 dB, and 150 fF at rf_in moves S11 from -19.9 to
-17.3 dB. With the bond wire at ss_hot, 0.2 nH of return gives 13.25 dB, and at
ss_cold 150 fF gives S11 of -15.6 dB. The package bench stays in lna.toml with
own rows on S21, S11, K and delta at every corner, so a change in the core's
supply return shows in CI.

The same runs were repeated on the extracted core at commit 50cc32a, where
signoff/lna.toml simulates the Magic extraction of the drawn core (note 13).
The table below gives them at tt; the first row is the sparams bench.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 12

   * - Condition at tt, extracted core
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - K least
   * - ideal supply
     - 14.83
     - -19.6
     - -15.6
     - 3.79
   * - bond wire
     - 15.11
     - -21.2
     - -8.6
     - 3.22
   * - bond wire, 0.1 nH return
     - 14.71
     - -22.4
     - -8.6
     - 3.46
   * - bond wire, 0.2 nH return
     - 14.32
     - -20.8
     - -8.7
     - 3.65
   * - bond wire, 150 fF pad
     - 15.11
     - -21.7
     - -8.5
     - 3.22
   * - 0.2 nH return, no bond wire
     - 13.95
     - -22.9
     - -16.0
     - 4.27
   * - 150 fF pad, no bond wire
     - 14.77
     - -18.8
     - -15.4
     - 3.84

On the extracted core the bond wire moves S21 by +0.28, +0.33, +0.12 and
+0.22 dB at tt, ss_hot, ss_cold and ff_cold, and K stays at 2.49 or more, so the
core still needs no decoupling of its own. With the bond wire, 0.2 nH of return
at ss_hot gives 12.99 dB and 150 fF of pad capacitance at ss_cold gives S11 of
-16.3 dB. S22 with the bond wire is -6.6 dB at ss_cold.

13 The drawn core
=================

The core is drawn by layout/lna_core.py, which places the kit's PCells one at a
time and draws every wire itself (``make gds``). It is 163 um by 106 um, and
``signoff run signoff/lna_core.toml`` at commit 50cc32a gave a core area
(lna_core.area_um2) of 17213 um2, zero DRC errors and an LVS match. The seven
cap_cmim capacitors take about two fifths of the area.

The input devices sit in two rows of cascode columns inside one substrate guard
ring. The lower row holds the eight M1 units with the replica MB in the middle
column (four M1, MB, four M1), the upper row the eight M2 units with MC in the
same place, so the replica units have the same fingers, orientation and
neighbours as the devices they copy (note 26). A dummy column ends each row.
Each column joins the drain of its lower device to the source of its upper one,
and a Metal4 link joins the columns' middle nodes (note 15). Cgs is beside the
array, and R_iso runs up its west side, so that its gate end is next to the
gate plate. The gate-bias block, mirrored, sits above the array with
its ports towards R_iso and the replica nets, and the reference, also mirrored,
lies across the top. In the reference, MP1, MP2 and MP3 are interdigitated in
one row of units (D P3 P1 P3 P2 P3 P3 P3 P2 P3 P1 P3 D), MN1 and MN2 are single
5 um units in common centroid (D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D) and R1 has a
dummy strip on each side. Dummies have every terminal on their supply, so LVS
drops them.

The coils are placed outside the core and land on TopMetal2 pins at its edges.
The table below gives every pin, for a core placed with its lower-left corner
at the origin.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - Pin
     - Edge
     - TopMetal2 box (um)
     - Coil or use
   * - lg_in
     - south
     - 57 to 61.3, 0 to 12
     - gate coil, far end; bottom plate of Cin
   * - gate
     - south
     - 63.5 to 67.5, 0 to 20.8
     - gate coil, near end; 2.2 um from lg_in, plate on over Cgs to the array
   * - source
     - south
     - 85 to 118.98, 0 to 10.5
     - source coil, plate over the source plate
   * - vss
     - south
     - 122.5 to 134.5, 0 to 6.5
     - source coil return, ground
   * - drain
     - east
     - 157 to 163, 27 to 32.6
     - load coil, drain end
   * - vdd
     - east
     - 156.7 to 163, 34.8 to 41
     - load coil, supply end; supply
   * - rf_in
     - west
     - 0 to 4.5, 20 to 36
     - antenna side, top plate of Cin
   * - rf_out
     - east
     - 146 to 163, 6.5 to 10.2
     - output, 50 ohm
   * - en
     - east
     - 159.5 to 163, 72.5 to 75.5
     - enable, CMOS level

Every nmos lies within 11 um of a substrate tie, and the project's rules
script (layout/rules.py, bench rules of lna_core.toml) found no part of an N+
area farther than 20 um from one, and no wide-metal space violation. The kit's
own LU.b check flags only an N+ area that lies wholly beyond 20 um, and the
script flags any part of one, which is the rule as written (seen when both
were run on a test layout while the script was written). The cparasitic wire
loads were taken out of the five drawn blocks and Cin, because the extraction
now gives the wiring capacitance. From the extracted netlist the wiring adds
about 26 fF to the gate, 46 fF to the source, 43 fF to the drain, 30 fF to vcas
and 62 fF to the cascode's middle node, summed over every neighbour.

14 Gate resistance of M1
========================

The extraction holds capacitance only and the kit's sg13_lv_nmos model has no
gate resistance, so M1's gate resistance is an estimate that no bench holds.
Each of the 32 fingers is 6 um wide and 0.13 um long, contacted at its top end
only, on silicided GatPoly of about 7 ohm per square (the kit's rsil sheet
resistance). A finger fed from one end gives Rsh W / (3 L), 108 ohm, and the
32 fingers in parallel give 3.4 ohm, with the poly contacts left out. In series
with a matched input this adds Rg/Rs, about 0.07 at 300 K, to F.

A scratch copy of the project with a 3.37 ohm resistor in series with the gate
coil at the gate pin (``signoff sim signoff/lna_core.toml noise``, extracted
core, commit 50cc32a) gave F - 1 of 0.611 at tt against 0.525 without it, so
the resistor holds 0.076, 12.5 % of F - 1, and NF goes from 1.84 to 2.07 dB.
At ss_hot NF goes from 2.40 to 2.64 dB and S21 from 13.39 to 13.08 dB. Both stay
inside the NF row of 4 dB and the stretch row of 3 dB at tt. Contacting the
fingers at both ends would bring the estimate to about 0.9 ohm; it was not
drawn.

15 Cascode columns with separate middle nodes
=============================================

The first drawing of the input array joined each M1 unit's drain only to the
M2 unit above it. LVS reported 18 devices against 4, because the schematic has
one middle node for all M1 drains and M2 sources, while the drawing had eight.
A Metal4 link across the columns now joins the middle nodes, and LVS matches.

16 Contact counts that moved with placement
===========================================

The primitives sized contact and via rows by floor division of float widths. A
2 um gate then got five or six contacts depending on where its block was
placed, so a block that passed DRC at the origin could change when moved. The
counts are now taken with a small tolerance, so a width that fits exactly N
cuts gets N wherever it lies.

17 Extracted net names in the noise budget
==========================================

The noise budget groups the devices of the core by the names of their terminal
nets. The extracted netlist is flat and joins an instance's name and a net's
name with an underscore (the filter node is xbias_filt), not with the slash
that the flat test deck used. R_iso would then have found no device and the
noise bench would have failed. The net name is now read without such instance
prefixes, a test holds the extracted forms, and the noise bench on the
extracted core finds every group at every corner.

18 The rules bench and its netlist
==================================

signoff refuses the figures of a command bench that never reads
$SIGNOFF_NETLIST, and the rules script read only the GDS. The script now also
takes the netlist that signoff gives it and fails unless the pins labelled in
the measured cell are exactly the ports of the netlist's subcircuit of the same
name, so the figures can only come from the layout of the circuit being signed
off.

19 A fault build that drew nothing
==================================

In one clean-clone run of .ci/run the fault no_startup was not caught. The two
entries of the start-up fault rebuild the GDS in their own copies at the same
time, and the kit's PCell library writes a scratch module to a fixed name in
the temporary folder and removes it after loading. One copy removed the other's
file, KLayout then loaded no PCell library, and the layout script's refusal was
lost, because KLayout exits with 0 on a SystemExit that carries a message. The
copy kept the unpatched GDS it was copied with, so the start-up was still drawn
and the row passed. ``make gds`` now removes the old GDS first, gives KLayout a
temporary folder inside the project copy, and checks that the GDS was written,
and the script exits with code 1 on every refusal.

20 The model and its fit
========================

model/lna.va is a continuous-time two-port (rf_in, rf_out, vss) that OpenVAF
compiles. Its input is a series loop of r_gate, l_gate, c_block and c_gs, closed
through the source coil (r_source, l_source). The device current
gm vgs + g3 vgs^3 + d(c3 vgs^3)/dt flows from the drain into the source node,
so the loop sees the real part gm l_source / c_gs as the transistors do. The
drain carries a parallel tank and the L-section into 50 ohm.

The bench model fits every linear parameter at its own corner from block runs
of the extracted core and the coil models, made in one AC sweep over 2.40 to
2.48 GHz (benches/model_blocks.sp). The table gives the block behind each
parameter.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - l_gate, l_source and their losses
     - each coil alone, port a driven and port b held, series branch at
       2.44 GHz
   * - c_block
     - the core with rf_in driven and lg_in held at AC ground
   * - c_gs, gm and the stage's input loss
     - the core with its source grounded, its gate driven through a fixture
       capacitor and its drain held at vdd (y11 and y21 at 2.44 GHz)
   * - tank, series and shunt elements
     - the core with its load coil and its gate at AC ground, 1 A injected
       at the drain and then at rf_out, inverted to Y with port 2's load
       removed

The terminated amplifier in the same sweep gives only the transistors' S21 for
the comparison. The compiled model is then simulated between 50 ohm ports
(benches/model_ports.sp). At tt (``signoff sim signoff/lna.toml model --corner
tt`` at commit c0dc038) the model reads 15.01 dB against 14.83 dB, an error of
+0.18 dB, while its S11 is -32.8 dB against -21.6 dB. The model is unilateral
and its fitted elements hold at 2.44 GHz, so the match is the figure that
shows its simplification first.

21 The third-order fit
======================

The bench model_tone runs a short two-tone on the transistors (2.44 and
2.45 GHz, 100 ns coherent window after 60 ns) at -38 and -32 dBm per tone and
fails unless the IM3 slope between the two levels lies in 2.5 to 3.5. The fit
then needs a signed coefficient, and two first attempts gave wrong ones.

The first divided the device's IM3 current (output over the drain-to-output
transimpedance) by the cube of the measured vgs phasors. The IM3 current also
flows through the source coil, which feeds part of it back into vgs. The model
has the same loop and applied it again, so its IIP3 came out 1.8 dB above the
transistors' at tt. The second took gm times vgs's own IM3 content off the
current first. That also removed the IM3 that the nonlinear input capacitance
puts into vgs, which the model's linear input cannot return, and the model
came out 1.35 dB low.

The fit now runs the compiled model itself. A run with g3 = c3 = 0 gives the
transient's own residue at the product frequencies, and one run each with
g3 = 0.01 A/V^3 and c3 = 1 pF/V^2 gives the response to each term. The
products are linear in g3 and c3 while both are weak, so a least-squares fit
of the real and imaginary parts of both products to the transistors' gives the
in-phase g3 and the quadrature c3, each with its sign. The fit fails where the
model's products miss the transistors' by more than 10 %. The model is a pure
cubic, so its runs are made at -20 dBm, with the transistors' products carried
up along slope 3, to hold them some 60 dB above the residue. At tt the model
then reads 4.03 dBm against the transistors' 4.06 dBm.

22 The half-M1 fault
====================

The model-moving fault draws the eight units of M1 with two of their four
fingers, in the schematic and in the layout script. The patched layout passed
DRC and LVS in a copy of the project (``signoff run signoff/lna_core.toml
--only drc,lvs``). The replica bias keeps its 1:8 sense while M1 loses half its
width, so the core current halves with it. Because M1's share of Cgs halves as
well, vgs rises and S21 falls by about 3 dB rather than 6 dB. The table gives
the figures of ``signoff sim signoff/lna.toml model`` in that copy, extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure under the fault (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 of the transistors
     - 11.74
     - 10.50
     - 10.80
     - 13.03
   * - S21 of the refitted model
     - 11.74
     - 10.55
     - 10.80
     - 12.90

The fault fails spec:s21 and the own row model_gain at tt, ss_hot and ss_cold.
A model that kept the parameters of the whole circuit would have stayed near
15 dB at tt.

23 IM3 at ss_cold
=================

At ss_cold the core runs at 1.87 mA and its IM3 does not follow slope 3 at the
lowest levels. Between -44 and -38 dBm per tone the slope read 2.42, and between
-38 and -32 dBm it read 3.47 (``signoff sim signoff/lna.toml model_tone
--corner ss_cold``). The third-order term nearly cancels near -41 dBm against
the higher orders, and the in-phase g3 that the fit returns at -38 dBm is
positive, an expansion, as the tone bench's +0.018 dB at -22 dBm also shows.
The fit levels stay at -38 and -32 dBm, where every corner passes the slope
check, and the IIP3 at ss_cold is read as a figure of that level only.

24 Via resistance on the RF and supply paths
============================================

The sign-off extraction holds capacitance only, so no bench saw the resistance
of a cut. The first drawing of the core joined the metal levels of every pin
with a single cut a level, which is 9 ohm on Via1 to Via4, 2.2 ohm on TopVia1
and 1.1 ohm on TopVia2. A one-cut stack from Metal1 to TopMetal2 is therefore
39.3 ohm, and on the gate it sat in series with the 50 ohm source.

Every current-carrying connection between levels on the eight pin nets is now
a via array that fills its landing, drawn by the ``stack`` primitive of
layout/lna_core.py. Arrays larger than 3 by 3 take 0.29 um between cuts in one
direction (V1.b1, Vn.b1). The landings were widened where the drawing allowed,
as follows.

* The gate runs on a TopMetal2 plate from its pin over Cgs to the array. Below
  it a TopMetal1 strip, Metal5 and Metal4 strips and Metal3 islands between the
  cascode columns reach a 1.5 um Metal2 gate bus, and each M1 unit joins the bus
  through a Metal1 stub as wide as the unit.
* The source pads of the M1 units reach a source plate on Metal2 to TopMetal1
  that fills the space under row A and continues under Cgs to its bottom plate.
* The drain bus carries arrays along its whole length up to the TopMetal1 drain
  strip, and the Metal3 columns widen over each drain strap.
* rf_in, lg_in, drain, rf_out, vss and vdd carry filled stacks under pins of
  4.5 to 17 um, and the supply plate and the substrate tie of the reference are
  filled.

The vss pin now has three branches that meet only on its TopMetal2. The guard
ring and Cp take the east stack. The sources of MB take a return of their own
on Metal2 to Metal5, and the two bias blocks, CV and CF take a Metal5 strap,
both to the west stack. No bias current then flows in the ring's path, where it
had raised the replica's source about 21 mV above M1's.

The rules bench prints two measures of the drawn GDS (layout/rules.py). A
landing is the overlap of two metal levels of one net that holds cuts, and it
is short when it could hold two or more cuts at the kit's pitch and holds fewer
than half of them. A pin's stack is the sum over the levels below it of the
per-cut value divided by the cuts that the walk down from the pin finds at that
level, with the metal taken as ideal. Own rows of lna_core.toml hold the short
landings at 0 and each stack within its budget. The table below gives both
measures on the GDS of commit 17961df and of commit 3e7bf25 (``signoff sim
signoff/lna_core.toml rules``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - 17961df
     - 3e7bf25
     - Row
   * - stack of rf_in (ohm)
     - 1.10
     - 0.069
     - 0.5
   * - stack of lg_in (ohm)
     - 3.30
     - 0.134
     - 0.5
   * - stack of gate (ohm)
     - 31.30
     - 0.287
     - 0.5
   * - stack of source (ohm)
     - 4.01
     - 0.074
     - 0.1
   * - stack of vss (ohm)
     - 39.30
     - 0.236
     - 0.5
   * - stack of vdd (ohm)
     - 14.67
     - 0.273
     - 0.5
   * - stack of drain (ohm)
     - 4.02
     - 0.491
     - 1
   * - stack of rf_out (ohm)
     - 3.30
     - 0.211
     - 1
   * - short landings
     - 13
     - 0
     - 0

The fault thin_gate_stack draws the gate's path from its plate to the gate bus
with one cut a level again. DRC and LVS pass in the patched copy, and the gate
stack reads 15.2 ohm, because the isolation resistor's own stack joins the
plate in parallel.

25 Resistance left after the via arrays
=======================================

A scratch copy of signoff/lna.toml with ``parasitics = "rc"`` for lna_core was
run beside the sign-off configuration. The noise bench fails its group check on
that netlist, because the extraction splits each net into pieces named
NET__label..., so NF was read from each run's noise.raw with
``nookcoil.noise.read_noise`` and ``nookcoil.noise.figures``. The per-device
summary of the same file gave each extracted resistor's share of F - 1, grouped
by net, and the resistance from a pin to its devices was solved from the
extracted resistor network. Two paths left after the arrays were found that
way and mended.

* The cascode gate was one Metal1 bar over the 32 gates of row B, fed at its
  east end through one-cut stacks to CV. Its extracted resistors held 0.061 of
  F - 1 at ss_hot, the largest share of any net, against CV's 26 ohm. The bar
  now carries a Metal2 bus filled with Via1 along its length, and a filled
  riser east of the array takes it to CV's top plate. The share fell to 0.005.
* Cgs met the source plate through a 2 by 2 stack, 7.5 ohm in series with the
  trim capacitor. The source plate now runs on under Cgs and meets its bottom
  plate on Metal5, and the path reads 0.16 ohm.

The gate's poly bars of the input units now carry two rows of contacts along
their whole length, ten a unit against four, because the kit's extraction
gives each poly contact 15 ohm. From the gate pin to M1's gates the extracted
network then reads 0.76 ohm.

The table below gives the sign-off figures on the capacitance-only extraction
(``signoff sim signoff/lna.toml sparams --samples 0 -j 2`` and the same for
noise) beside those of the scratch copy (``signoff sim
build/scratch/lna_rc.toml sparams --samples 0 -j 2`` and noise), both on the
extracted core of commit 3e7bf25. Each pair is written as C-only / RC. NF is
the greatest over 2.40 to 2.48 GHz.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 (dB)
     - 14.30 / 14.10
     - 12.87 / 12.66
     - 13.53 / 13.31
     - 15.90 / 15.69
   * - S11 (dB)
     - -14.89 / -14.82
     - -15.26 / -15.18
     - -11.36 / -11.34
     - -13.37 / -13.31
   * - S22 (dB)
     - -14.95 / -14.55
     - -12.52 / -12.23
     - -11.28 / -11.17
     - -21.06 / -20.25
   * - NF (dB)
     - 1.88 / 1.95
     - 2.45 / 2.54
     - 1.43 / 1.51
     - 1.29 / 1.36
   * - core current (mA)
     - 3.196 / 3.170
     - 3.237 / 3.208
     - 1.866 / 1.850
     - 3.007 / 2.982

S21 differs by 0.20 to 0.22 dB and NF by 0.07 to 0.09 dB between the two
extractions at every corner. Of the S21 difference, the core current that is
0.8 % lower with resistance accounts for about 0.05 dB, and the series
resistance left in the input loop (gate, lg_in, rf_in and source, about 1.2 ohm
together) for most of the rest.

26 The replica drawn as M1's units
==================================

MB and MC were first drawn as isolated single 6 um fingers, while M1 and M2 are
units of four fingers with shared inner diffusion. The kit's models leave out
the stress and well-proximity effects of that difference. MB and MC are now one
unit each of four 6 um fingers, drawn by the same call as the M1 and M2 units
and placed in the middle column of each row (D, four units, replica, four
units, D), so that the replica has the same diffusion ends, orientation and
neighbours and sits at the centroid of the eight units. bias_gate.spice holds
MB as one instance of 24 um in four fingers, as MC was already.

The rules bench reads the extracted netlist and counts the fingers of MB and
MC whose w, l, as, ad, ps or pd no finger of M1 or M2 has. The count was 8 on
the core of commit 17961df and is 0 at commit 3e7bf25 (own row
replica_fingers). The extraction keeps every finger as an instance, so the
simulated mismatch still draws the replica's four fingers apart.
``signoff sim signoff/lna.toml startup --corner tt --samples 16 -j 2`` at commit
3e7bf25 gave a core current of 3.00 to 3.35 mA and core_current_spread of
0.0302 against its row of 0.04. The table below gives the bias and core
currents of the startup bench at each corner on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Current (mA)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - core
     - 3.196
     - 3.237
     - 1.866
     - 3.007
   * - bias
     - 0.531
     - 0.544
     - 0.311
     - 0.497

27 Records of the drawn core
============================

``make datasheet`` stopped on the first command bench that it read (model,
model_tone and rules), because the reader of run folders asked for a run.log and
a command bench leaves its figures in command.log. A run folder is now read from
whichever of the two it holds, and one holding both or neither fails. The
datasheet builds every table, curve and Touchstone file in memory first and
writes them only when all have been built, so that a run it cannot read leaves
the old pages in place.

``make corners`` and ``make crossings`` passed ``--schematic`` to every
``signoff sim``, so their pages held the schematic with its estimated wire loads
after the core had been drawn. They now run without it, and each run must print
a netlist line that names no cell with a layout key (lna_core) among its
schematics. crossings/lna_crossings.toml includes signoff/lna.toml and with it
the [[cell]] entry of lna_core, and both records check that the key is there
before they start.

28 A bond wire of zero
======================

The ground-return and pad figures of note 12 were typed into the datasheet's
code. ``make integration`` now runs them as a record at four corners. A
condition with no bond wire first set rbond to 0, which ngspice replaces by
1e-12 ohm with a warning. In a scratch deck of 1 V across 1 kohm the current
then read 0.977 mA rather than 1 mA, so the solution is spoilt. A condition with
no bond wire takes rbond = 1 mohm and lbond = 0 instead, which gave 0.999999 mA
in the same deck.

29 Supply decoupling for the bond wire
======================================

The load coil returns its current to vdd, so the tank sees whatever impedance
vdd has. With the 1 nH, 0.5 ohm bond wire and only the core's own capacitance on
vdd, the bond wire adds about j15 ohm in series with the load coil, which tunes
the output low. The package bench then gave S22 of -8.57, -7.88, -6.58 and -9.73
dB at tt, ss_hot, ss_cold and ff_cold, against -15.6, -12.8, -11.0 and -21.6 dB
with the ideal supply (extracted core of commit 17961df with the coil models,
``signoff sim`` of the package bench at each corner, with lbond and rbond set to
zero for the ideal figures). The S22 rows of the sparams and package benches,
at most -8 dB, therefore need on-chip decoupling.

The decoupling was sized on the same extracted core with an ideal capacitor
and resistor added from vdd to vss in a scratch copy of the package bench. A
capacitor alone resonates with the bond wire, and the vdd node stays low only
when that resonance lies well under the band. The table below gives the figures
at ss_cold, where S22 was worst, with 1 ohm of damping unless stated.

=============  ========  ========  ========
Decoupling     S21 (dB)  S22 (dB)  K, least
=============  ========  ========  ========
none           14.20     -6.58     3.41
10 pF          13.02     -19.90    4.53
20 pF          13.68     -13.70    4.33
20 pF, 2 ohm   13.50     -14.12    4.48
30 pF          13.79     -12.73    4.27
=============  ========  ========  ========

Below about 15 pF the vdd node is a few ohms of capacitive reactance at 2.44
GHz, which detunes the tank upward and costs over 1 dB of S21 at ss_hot (12.44
dB with 10 pF). 20 pF puts the resonance with the bond wire near 1.1 GHz and
leaves S21 within 0.5 dB of the ideal supply at tt, ss_hot and ss_cold. The
series resistance damps that resonance, and 1 ohm gives it a Q near 5 for about
0.15 dB of S21 against 2 ohm.

The block lna_decap is twelve units of a 33.3 um cap_cmim (1.7 pF) over its own
rppd of 16.5 um by 0.5 um (about 12 ohm with its heads), so the units together
make 20 pF behind 1 ohm, with every damping resistor in its own unit. It is
drawn above the other blocks, 148.5 um by 130.5 um, which takes the core from
163 um by 106 um to 163 um by 238 um. Its top plates are vdd under TopMetal2
strips, two on each plate because TopMetal2 wider than 30 um needs slits, and
one of them runs down the core's east side to the vdd pin. Each row of units
sits on a vss rail of Metal1 to Metal4, the rails are joined between the
columns, and a TopMetal2 strap of its own takes them to the vss pin, so that the
supply current of the tank returns to vss beside the other branches rather than
through them. The decoupling's rows are the S22 rows on the sparams and package
benches, and the package rows on S21, S11 and K hold it to the rest.

On the extracted core with the decoupling (``signoff sim signoff/lna.toml
sparams package --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, at the commit
that adds the block) the package bench gave the figures below.

=======  ========  ========  ========  ========
Corner   S21 (dB)  S11 (dB)  S22 (dB)  K, least
=======  ========  ========  ========  ========
tt       13.92     -18.13    -16.26    3.83
ss_hot   12.60     -19.03    -14.26    5.03
ss_cold  13.35     -12.88    -18.61    4.08
ff_cold  15.31     -14.17    -12.92    2.90
=======  ========  ========  ========  ========

The bond wire with the decoupling takes 0.37 to 0.63 dB from S21 against the
ideal supply, more than the 0.3 dB that it added without it, because the vdd
node is now about 2 ohm and -j6 ohm in series with the tank. The lowest figure,
12.60 dB at ss_hot, keeps 0.6 dB above the 12 dB row. The integration record
(doc/integration.rst) adds ground return to the bond wire, and 0.2 nH of it at
ss_hot takes S21 to 11.90 dB, under the row, where 0.1 nH leaves 12.24 dB. The
ground return of the source coil must therefore stay at or under 0.1 nH.


30 Input and output retuned after the via arrays
================================================

The filled stacks and the TopMetal2 gate strip of note 24 added capacitance on
the gate, the source and the drain (gate to M1's drain 17.7 fF against 4.6 fF,
source to vss 39.6 fF against 17.0 fF in the extraction). The input loop then
resonated near 2.37 GHz and the output near 2.34 GHz at tt, so S11 at tt rose
from -19.6 to -14.9 dB and S21 at ss_hot fell from 13.39 to 12.87 dB
(``signoff sim signoff/lna.toml sparams`` at each corner on the core of note 24).
Cin went from 52 um to 42 um (4.0 to 2.6 pF), which moves the loop back to 2.43
GHz, and Cs from 20 um to 19 um, which moves the output to 2.40 GHz. The table
below gives the sparams bench on the extracted core before and after, at the
commit that adds the decoupling of note 29.

=======  ================  ================  ================
Corner   S21 (dB)          S11 (dB)          S22 (dB)
=======  ================  ================  ================
tt       14.30 to 14.39    -14.89 to -18.09  -14.95 to -17.01
ss_hot   12.87 to 12.98    -15.26 to -18.93  -12.52 to -13.69
ss_cold  13.53 to 13.79    -11.36 to -12.96  -11.28 to -14.50
ff_cold  15.90 to 15.94    -13.37 to -14.70  -21.06 to -17.25
=======  ================  ================  ================

With both networks centred S21 at tt peaks at 14.44 dB, against 14.83 dB before
the via arrays, so most of the loss is not detuning. The largest changes in the
extraction are the gate's coupling to M1's drain, which adds to Cgd, and the
source's capacitance to vss. Both come from stacks that the resistance budget
needs, and no run split the loss between them. S21 keeps 0.98 dB over the row
at ss_hot.

31 Resistance record of the retuned core
========================================

The core with the decoupling of note 29 and the retune of note 30 was extracted
once more with resistance as well as capacitance, in a scratch copy of
signoff/lna.toml under build/ with parasitics = "rc" for lna_core, and the
sparams, noise and package benches were run on it at the four corners (``signoff
sim build/scratch/lna_rc.toml sparams noise package --corner
tt,ss_hot,ss_cold,ff_cold --samples 0``, commit cb93df8). The capacitance-only
figures come from the same benches on signoff/lna.toml at the same commit. The
table below gives both, capacitance only first.

=======  ==============  ==============  ================  ================
Corner   S21 (dB)        NF (dB)         S11 (dB)          S22 (dB)
=======  ==============  ==============  ================  ================
tt       14.39 / 14.18   1.89 / 1.98     -18.09 / -18.03  -17.01 / -16.55
ss_hot   12.98 / 12.76   2.46 / 2.55     -18.92 / -18.86  -13.69 / -13.37
ss_cold  13.78 / 13.56   1.44 / 1.52     -12.96 / -12.99  -14.50 / -14.32
ff_cold  15.94 / 15.73   1.32 / 1.39     -14.70 / -14.67  -17.25 / -17.65
=======  ==============  ==============  ================  ================

S21 falls by 0.21 to 0.22 dB and NF rises by 0.07 to 0.09 dB, inside the 0.3 dB
that the resistance may cost. The noise budget of the resistive extraction puts
its wire and via resistors in a group of their own (wiring), which holds 0.020
to 0.031 of F - 1, the gate and lg_in wires the most; the bench's check on what
falls in other stays as it was, at 5 % of F - 1.

With the bond wire the package bench loses more, 0.36 to 0.45 dB (S21 of 13.53,
12.24, 12.92 and 14.86 dB against 13.92, 12.60, 13.35 and 15.31 dB), because
the rails and straps of the decoupling add to its 1 ohm of damping in series
with the tank's return. The lowest figure, 12.24 dB at ss_hot, keeps above the
12 dB row.

32 The bounded model
====================

The model of notes 20 and 21 was a pure cubic with no DC path at its gate. In
the model benches at commit 17961df its fit gave an expansive g3 at ss_cold, so
at 0 dBm the model's gain was 17.7 dB where the transistors' was 4.3 dB, and at
tt its P1dB was about -4.3 dBm against -13.5 dBm. Its S11 missed the
transistors' by a vector difference of 0.095 at tt, because y21 was taken as a
real gm and the model had no reverse path.
model/lna.va now holds the parts below, each fitted at the bench's own corner.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Form and origin
   * - gate loop
     - r_gate, l_gate and c_block in series from rf_in, c_gs from gate to
       source, from the coil, DC-block and stage block runs
   * - bias feed
     - r_feed from the gate to vss, the drawn 12 kohm of R_iso, which is
       taken off the stage's y11 before c_gs is fitted
   * - channel
     - gm vgs plus g3 vgs^3, bounded by i_limit, from drain to source, so
       that the source coil carries it
   * - quadrature third order
     - the charge q3 vgs^3 / (2 pi f_centre) from drain to source
   * - cascode lag
     - d(lag x channel)/dt from the drain to vss, with lag set so that the
       drain current has the stage's y21 = gm + j gm_q at 2.44 GHz
   * - reverse path
     - g_reverse vd + c_reverse dvd/dt into the gate, the stage's y12 with
       the gate held at AC ground
   * - swing bound
     - a clamp of 20 mS at the drain that sets in past v_limit
   * - output
     - the parallel tank and the L-section of note 20

Both bounds have the form x / (1 + (x / limit)^4)^(1/4), which has no
third-order term of its own, so the intercept stays with g3 and q3 and the
bounds act only near compression. The cubic terms fade out at large swings
with a term of seventh order, and the quadrature charge is scaled with the
channel's bound. Without that the transient stalled with "timestep too small"
at -7 dBm when q3 was strong, as it is at ff_cold.

The cascode lag is kept off the source coil. With the whole of y21's phase in
the channel current, the source coil fed it back into the input and the model's
S11 missed the transistors' by 0.13 at tt. The reverse path brought the S22
difference from 0.128 to 0.018 at tt.

After the block fit, the model is run once between 50 ohm ports, and the input
impedance that it misses at 2.44 GHz against the amplifier's is added to r_gate
and l_gate, which lie in series outside the source coil's feedback. The bench
prints the missed impedance (input_missed_r_ohm, input_missed_x_ohm) and the S11
difference of the block fit alone (block_s11_difference), so the size of the
step stays visible. At tt it is -5.2 ohm and -5.6 ohm. The S11 row then judges
the model over the band. S21 is never used in the fit.

33 Operating point of the model
===============================

The old model's gate node had only capacitors to the rest of the circuit. Every
model run logged "singular matrix", then "gmin stepping failed" and "source
stepping failed", and reached its operating point only through "Transient op
started", while the benches looked for "error" and "fatal" alone. r_feed now
gives the gate its DC path, and every ngspice run of the model benches fails on
any of these lines and on "timestep too small". tests/test_model.py gives the
check a log with each line and runs a deck with a floating node, which must
fail.

34 Compression fit
==================

The bench model_tone drives the transistors with one tone at 2.44 GHz whose
level steps through -30, -20, -16, -13, -10, -7 and -5 dBm, each held for 40
periods, and reads the gain over the last 24 periods of each
(benches/model_compression.sp). At tt this stepped run gave gains within
0.01 dB of the gain sweep of doc/linearity.csv at every level. The compiled
model runs the same steps (benches/model_gain.sp). i_limit and v_limit are
fitted by least squares to the transistors' compression, gain less that at
-30 dBm, starting from the best point of a 5 x 5 grid. A trial run that does
not solve is scored as a 30 dB miss and counted in failed_trials. The IM3 fit
of note 35 and the compression fit are made twice in turn, because the bounds
add a little IM3 of their own.

35 One two-tone step
====================

The model's IIP3 moved with the time step (4.13 dBm at 1 ps, 4.29 dBm at 2 ps
and 4.66 dBm at 5 ps). The model decks ran at reltol 1e-6, so the step followed
the truncation error and changed from point to point. A linear model then showed
products at -105 dBm for -38 dBm tones, within 4 dB of the transistors' own.
At reltol 1e-4 the step stays at its maximum of 5 ps throughout, and the same
linear model shows its products near -220 dBm. Every two-tone, in the fit and in
the record, now runs at 5 ps with reltol 1e-4 (benches/model_tone.sp,
model_twotone.sp, model_iip3.sp and twotone.sp), and the model's runs are made
at the transistors' own level of -38 dBm instead of -20 dBm.

ngspice's default vntol of 1 uV lay close to the products, a few uV at the
output. The model's products per unit of q3 then moved by 11 % of their size
between q3 of 0.01 and 0.02 A/V^3, and the IM3 fit missed a known g3 by 15 %.
At vntol 1 nV they moved by 2 % between 0.01 and 0.04 A/V^3, and the two-tone
decks of the model benches use it. The record's benches/twotone.sp keeps the
default.

The IM3 fit is taken only where the transistors' IM3 slope between -38 and
-32 dBm lies in 2.7 to 3.3. Elsewhere g3 and q3 stay at zero and im3_fitted
reads 0. The bench runs the fitted model's two-tone again at 2.5 ps and prints
the change of IIP3 as iip3_step_change_db.

36 Model figures at each corner
===============================

The table gives the figures of ``signoff sim signoff/lna.toml model --samples 0
-j 2`` and ``signoff sim signoff/lna.toml model_tone --samples 0 -j 2`` at commit
2e835bc. The transistor figures come from the extracted core (capacitance only)
with the coil models, and the others from the compiled model fitted at the
same corner. P1dB is interpolated between the stepped levels.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 of the model (dB)
     - 14.85
     - 13.44
     - 13.97
     - 16.41
   * - S21, model less transistors (dB)
     - +0.03
     - +0.05
     - -0.12
     - -0.02
   * - S11 difference, greatest over the band
     - 0.008
     - 0.007
     - 0.008
     - 0.008
   * - S22 difference, greatest over the band
     - 0.012
     - 0.012
     - 0.014
     - 0.012
   * - gain at -10 dBm, model less transistors (dB)
     - -0.03
     - +0.06
     - -0.01
     - -0.18
   * - P1dB, model (dBm)
     - -13.5
     - -12.6
     - -11.5
     - -15.3
   * - P1dB, transistors (dBm)
     - -13.6
     - -12.6
     - -11.6
     - -15.6
   * - IIP3 at -38 dBm, model (dBm)
     - 3.99
     - 2.35
     - 0.12
     - 0.16
   * - IIP3 at -38 dBm, transistors (dBm)
     - 3.89
     - 2.20
     - 0.06
     - 0.19
   * - IIP3 at 2.5 ps less at 5 ps, model (dB)
     - -0.022
     - -0.018
     - -0.017
     - -0.029
   * - IM3 slope, -38 to -32 dBm, transistors
     - 3.04
     - 3.01
     - 3.14
     - 3.18

The IM3 fit was taken at every corner. v_limit reached its upper end of 10 V at
ss_hot, where the current bound alone follows the transistors' compression. In
a copy of the project with tests/faults/half_m1.patch applied, the model bench
(commit c8a6a95, the same linear fit) read a model S21 of 12.15 dB at tt
against 11.74 dB on the transistors, 10.88 dB at ss_hot and 11.08 dB at
ss_cold, so the fault fails model_gain at ss_hot and ss_cold.

The record's long two-tone at -30 dBm (``python3 -m nookcoil.modelbench
record`` run for tt alone on the card of the model_tone run above) read an IIP3
of 1.96 dBm for the model. That is 2 dB under its figure at -38 dBm, because
the bounds' fifth-order term already adds IM3 at -30 dBm, while the
transistors' intercept on doc/iip3.rst moves by 0.4 dB between -35 and
-30 dBm. The model's intercept is therefore read at -38 dBm.

The whole sign-off, ``signoff run signoff/lna.toml -j 2`` from commit 2a55468,
passed all 34 rows and caught all four faults in 19 minutes on two cores. It
gave the same model figures as the table, and half_m1_model was caught by
model_gain at 10.88 dB at ss_hot, with ss_cold also below 12 dB. The bench
model_tone took about 5 CPU-minutes a corner, most of it in the transistors'
two-tone, and the bench model about 10 s.

37 The gain step
================

The gain step steers M1's signal current away from the load. M2 is split into
eight units of M1's form. One unit, M2K, keeps its gate on vcas and conducts in
both modes, so the middle node always has a path and the replica MC under vcas
sees the same cascode in either mode. Seven units, M2M, take their gate from
main_g, and a dump group MD of five units takes its gate from dump_g and its
drains to vdump. In low gain M2M is off and MD is on, so M2K carries one sixth
of the signal current into the drain tank, a step of 20 log 6 = 15.6 dB before
the tank's loading moves it.

vdump has its own feed from vdd, an rppd of about 58 ohm at typical, and 10 pF
of cap_cmim beside MD. The dumped current then closes locally. On vdd it would
have crossed the bond wire that feeds the load coil, and the coil passes that
voltage to the drain at about 0.8 of the wanted signal. At -10 dBm in low gain
M1 runs class AB, and its average current reaches about 5.4 mA at ss_hot, so
the feed is sized to leave vdump above the middle node plus MD's saturation
voltage at that current.

The two gate drivers of lna_step are non-inverting, so main_g follows main_on
and dump_g follows dump_on. Each is an inverter on vdd followed by an inverter
on a rail of its own, fed from vdd through an en-gated pmos and held by 2 pF.
main_g carries 3.0 pF of cap_cmim (22 ohm at 2.44 GHz) and dump_g 1.6 pF
(41 ohm), so that an on cascode gate is an AC ground. Note 40 gives why
main_g's grew. The drivers never draw on vcas, whose 2.5 pF also
holds the replica cascode. With en low, main_g and dump_g are pulled to vss as
vcas is, and the row off_current holds the supply current with en low under
1 uA with both modes requested.

The control logic gain_ctrl (rtl/gain_ctrl.sv) drives main_on and dump_on
make before break. Toward low gain dump_on rises first and main_on falls two
clock cycles later, and toward high gain main_on rises first. The request
passes a two-stage synchroniser, and a change is followed by a dwell of eight
cycles of the 32 MHz clock. The dwell sets a minimum spacing of changes and is
not hysteresis: a requester that toggles every four cycles still toggles the
gain every eight. Reset and en low both give high gain.

38 Low-gain output trim
=======================

The first cut of the step met every high-gain row on the schematic, but in low
gain S22 reached -6.9 dB at ff_cold (``signoff sim signoff/lna.toml sparams
--samples 0 --schematic --at gain_low=1``, commit 2978864). With main_g at vss
the seven M2M units' gate-drain overlap is depleted, and the drain loses about
80 fF. The admittance at the drain rose from 8.36 to 9.57 mS in its imaginary
part at ff_cold, so the tank sat over 100 MHz above the band in low gain while
the output L-section stayed matched to the high-gain tank.

lna_load now switches an 80 fF cap_cmim onto the drain in low gain through an
nmos of 10 um on dump_g. Off, the switch leaves a few fF of its own junction in
series with the trim, so the high-gain tank hardly moves. In the same run at
commit c452fab low-gain S22 is -21.4 dB at tt, -15.3 dB at ss_hot, -13.3 dB at
ss_cold and -11.6 dB at ff_cold, and high-gain S22 at tt moved from -18.9 to
-19.5 dB.

39 Low-gain gain against input level
====================================

M1's signal current at -10 dBm is 2.7 times its bias at tt and 4.3 times at
ss_cold, so M1 runs class AB in both modes and the step does not relieve it.
Its average current rises, its transconductance with it, and in low gain, where
the drain swing is small, nothing compresses against that expansion. The table
gives the low-gain transducer gain of ``signoff sim signoff/lna.toml sweep
--corner tt,ss_cold --samples 0 --schematic --at gain_low=1 --at
pin=-30,-20,-16,-13,-10,-8,-6,-4`` at commit 29e88b5, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Input level (dBm)
     - tt (dB)
     - ss_cold (dB)
   * - -30
     - -0.08
     - -0.91
   * - -20
     - -0.02
     - -0.79
   * - -16
     - +0.08
     - -0.58
   * - -13
     - +0.19
     - -0.27
   * - -10
     - +0.36
     - +0.02
   * - -8
     - +0.45
     - -0.05
   * - -6
     - +0.34
     - -0.45
   * - -4
     - -0.21
     - -1.20

At -10 dBm the gain stands 0.44 dB over its small-signal value at tt and
0.93 dB over it at ss_cold, so M1's own deviation stays inside the 1 dB of the
low-gain compression row and no input-side relief was added. A switched shunt
at rf_in would cut only about 2.6 dB while S11 stays under -8 dB at ss_cold,
and it would have added a switch's capacitance and noise to the high-gain
input. The row compression_low holds the -10 dBm figure at every corner on the
extracted core. There the deviation at ss_cold reached 1.11 dB, and design note
41 adds the shunt after all.

40 The drawn gain step and the drain retune
===========================================

The core draws the gain step. M2K, the seven M2M units and
the five MD units are units of M1's form in the cascode row, with a dummy at
each end. The drivers of main_g and dump_g lie in a cell under the drain strip,
with XCA and XCB north of it, beside CV. vdump's caps XCV1 and XCV2 and its feed
XRV sit east of them, and main_on and dump_on are pins on the south edge. The
drawing is DRC clean and matches its schematic in LVS, and every row of the
rules bench holds. The drain's stack reads 0.495 ohm and vdump's 0.338 ohm,
both against 1 ohm.

On the extracted core of commit 1a44cc8 the drain carried 70.3 fF of wiring,
mostly to M2's source node (22.9 fF), to vss (16.9 fF) and to main_g
(14.4 fF). S21 then peaked at 2.35 GHz, and high-gain S21 at 2.44 GHz and tt
read 13.935 dB against its held row of 13.987 dB (``signoff sim
signoff/lna.toml sparams --corner tt --samples 0 -j 2`` in a copy of that
commit). Three devices were changed, and the cheap parts of the wiring were
moved.

- Cs went from 19 um to 18 um and Ctune from 4 um to 2 um, which takes about
  52 fF off the drain and recentres the tank.
- XCA went from 33 um to 45 um (1.6 to 3.0 pF). The cascode gate of M2M was
  short of an AC ground. Set back to 33 um in the extracted netlist, XCA gives
  0.27 dB less S21 at tt and 0.24 dB less at ss_hot.
- The main_g and vcas lines of the cascode row were moved under the gate cuts,
  vdump's bus was placed north of the drain strip, and the drain strip steps
  south of the drain bus east of it. With the new devices drawn, these moves
  took the extracted drain from 73.1 fF to 67.0 fF, main_g's share from 12.3 to
  10.2 fF and vdump's from 7.9 to 4.7 fF.

The wiring to M2's source node stays, because it lies in the Metal1 fingers of
the cascode units. Taking the drain's capacitance to vss, main_g or vdump out
of the extracted netlist moves the S21 peak by up to 16 MHz but its height by
under 0.03 dB, so the cuts serve the centring only. Most of the share to vss
comes from the edges of the TopMetal1 strip over the substrate.

XCA at 45 um no longer fits between CV and vdump's caps. XCB moved above XCA,
clear of the supply decoupling, and XCV1, XCV2, XCR, XRV and the east edge moved
9.5 um east. The table below gives the core's bounding box before and after,
from the drawn group of ``signoff run signoff/lna_core.toml --only drawn``
(figure lna_core.area_um2). For commit 1a44cc8 it is the bounding box of the
GDS that make gds writes there.

==========  ==============  ========================
Commit      Size (um)       Area (um2)
==========  ==============  ========================
1a44cc8     239.0 x 238.5   57,002
31b5ce2     248.5 x 238.5   59,267 (4.0 % more)
==========  ==============  ========================

The sparams and noise benches were run on the extracted core at commit 31b5ce2
with ``signoff sim signoff/lna.toml sparams --corner C --samples 0 -j 2`` and
the same for noise, one corner at a time. Each sparams run gives both modes.
The peak frequency is read from a parabola through the three highest points of
the 200-point-per-decade sweep. The table below gives high gain against its
held rows.

=======  =========  ==========  ==========  ========  ========  ========  ==========
Corner   S21 (dB)   S21 held    S21 peak    S11 max   S22 max   NF max    NF held
                    (dB, min)   (GHz)       (dB)      (dB)      (dB)      (dB, max)
=======  =========  ==========  ==========  ========  ========  ========  ==========
tt       14.25      13.987      2.424       -19.0     -14.3     1.911     1.993
ss_hot   12.88      12.576      2.380       -19.7     -13.8     2.487     2.561
ss_cold  13.76      13.385      2.393       -13.6     -22.1     1.473     1.541
ff_cold  15.70      15.538      2.480       -15.2     -11.3     1.327     1.417
=======  =========  ==========  ==========  ========  ========  ========  ==========

S21 varies by at most 0.15 dB over 2.40 to 2.48 GHz at any corner. Rollett K
is at least 3.1 and delta at most 0.994 over 0.1 to 10 GHz in high gain. The
table below gives low gain from the same runs.

=======  =========  ========  ========  ==========  ========  ========
Corner   S21 (dB)   S11 max   S22 max   Step (dB)   K, least  NF max
                    (dB)      (dB)                            (dB)
=======  =========  ========  ========  ==========  ========  ========
tt       -0.62      -16.5     -16.2     14.87       86.7      6.16
ss_hot   -2.26      -19.7     -12.1     15.14       120       7.57
ss_cold  -1.47      -14.8     -13.7     15.23       77.7      5.78
ff_cold  0.95       -14.0     -12.1     14.75       60.3      4.67
=======  =========  ========  ========  ==========  ========  ========

The startup bench at tt (``signoff sim signoff/lna.toml startup --corner tt
--samples 0 -j 2``, commit 31b5ce2) reads a core current of 3.196 mA, as before
the retune. The step bench at tt, run on the drawing just before commit 31b5ce2
(which differs from it only in the landing of Xctrim's plate, 0.1 fF on the
drain), met its rows with settle times of 156 ns to low gain and 154 ns back,
and 2.8 mV on vcas. The four patches in tests/faults/ still apply to the new
drawing. In copies of the project, no_source_via fails LVS, thin_gate_stack
reads 15.2 ohm on the gate's stack, half_m1 gives 11.17 dB of S21 at tt and
no_startup reads 100 % on the startup row at ss_cold. The model bench was not
run on half_m1. The spec group of the drawn core (``signoff run
signoff/lna_core.toml --only spec -j 2``, commit 9d32918, which holds the
drawing of 31b5ce2) passed all 26 of its items, without mismatch samples.

Cs was left at 18 um. On the extracted netlist of the same drawing, 18.5 um
would raise the margin at ff_cold from 0.16 to 0.28 dB but move the tt peak to
2.40 GHz and the ss_hot peak to 2.36 GHz, under the band. XCA at 58 um would add
0.14 dB at tt for about 1,300 um2 more of MIM. Neither was drawn.

41 Low-gain input shunt
=======================

On the extracted core, after the retune of note 40, M1's expansion in low gain
at -10 dBm reached 1.11 dB at ss_cold against the 1 dB of the row
compression_low. The figures and the sweep that located it are in the attempts
record of compression_low. Near -10 dBm the deviation falls by about 0.13 dB
for each dB taken off the input level, so about 1.9 dB of relief was sized.

lna_relief is an rppd of 10 um by 1.5 um in series with a 20 um nmos from rf_in
to vss, with the nmos gate on dump_g. It conducts in low gain only, and with en
low dump_g is at vss, so the shunt is off. It is drawn between Cin and CF, with
filled stacks on rf_in and vss and a TopMetal2 return to the vss pin's strap.
dump_g reaches it on a 0.4 um Metal2 line from the riser under XCA. The core's
outline did not change. A scratch extraction with resistance gave about 0.8 ohm
from rf_in to XRS and 1.5 ohm from XMS to the vss pin, most of it in the
contacts of the rppd's heads and XMS's fingers, against the shunt's 46 ohm.

The table below gives the drawn shunt on the extracted core at commit 6c08def
(``signoff sim signoff/lna.toml sparams --corner C --samples 0 -j 2`` and the
tone bench with ``--at gain_low=1 --at pin=-10``). The figures of every row at
the four corners are in note 44.

=======================================  ==========  ==========  ==========
Figure                                   tt          ss_cold     ff_cold
=======================================  ==========  ==========  ==========
high-gain S21 (dB)                       14.249      13.77       15.69
low-gain S11, greatest in band (dB)      not run     -9.44       -9.65
step (dB)                                not run     17.12       17.28
low-gain deviation at -10 dBm (dB)       not run     +0.835      not run
=======================================  ==========  ==========  ==========

The shunt costs high gain almost nothing. With the switch off, high-gain NF at
tt reads 1.9175 dB against 1.911 dB without the shunt, and the shunt's own
share of F - 1 is 0.0002 (``signoff sim signoff/lna.toml noise --corner tt
--samples 0 -j 2`` at commit 4cab7f0). In low gain its rppd adds noise at the
input, and low-gain NF at tt rose from 6.16 to 8.64 dB in the same run. The
noise budget gives the shunt and its switch a group of their own.

The rules bench measures the vss stack over every cut under the vss pin's
TopMetal2 as one parallel array. The shunt's own stack there took the figure
from 0.113 to 0.049 ohm although the guard ring's path did not change, so that
row now reads low for the shunt's share.

43 The step bench and its time step
===================================

The step bench (bench step of signoff/lna.toml, ``python3 -m nookcoil.step``)
runs the gain step with its control logic acting. The extracted core and the
coil models are simulated at transistor level, and gain_ctrl's RTL runs in
Icarus through d_cosim. main_on and dump_on reach the core through the kit's
sg13g2_buf_1 on the amplifier's own supply. A 32 MHz clock runs throughout,
reset is released at 50 ns, low gain is requested at 100 ns and high gain at
600 ns, and the run stops at 1.1 us. A -22 dBm tone at 2.44 GHz drives rf_in
through 50 ohm. An AC analysis would linearise at the operating point, where
the logic is still in reset, so two static AC decks give S21 of each mode at
2.44 GHz with main_on and dump_on driven through 1 kohm.

The output tone's envelope is the amplitude of the fundamental over each whole
tone period. A settle time runs from the request's crossing of half the supply
until the envelope stays within 1 dB of its mean over the last 100 periods
before the next request, or before the end of the run. A window whose last
period is still outside that band gives no figure, and the bench fails.
Settled gains and supply currents are taken over the same 100 periods. vcas's
excursion is its greatest distance after the first request from its mean over
the 100 periods before it. The bench also prints vcas's shift, the same
distance with vcas first averaged over each tone period, which leaves out the
tone's own ripple. The shift gates nothing.

Results
-------

The table below gives the figures of ``signoff sim signoff/lna.toml step reset
--samples 0 -j 2`` at commit 33ea8f2, on the extracted core with a 20 ps time
step, before the input shunt of note 41 was added. The reset bench of the same
run printed ``unknown_outputs = 0``.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Row
   * - Settle time to low gain (ns)
     - 154.8
     - 156.5
     - 156.0
     - 154.4
     - at most 500
   * - Settle time to high gain (ns)
     - 154.4
     - 156.0
     - 155.2
     - 154.0
     - at most 500
   * - vcas excursion (mV)
     - 2.67
     - 1.92
     - 2.14
     - 3.81
     - at most 30
   * - vcas shift (mV)
     - 0.32
     - 0.24
     - 0.23
     - 0.39
     - printed
   * - Settled low gain (dB)
     - -0.690
     - -2.471
     - -1.756
     - 1.111
     - printed
   * - Static low-gain S21 (dB)
     - -0.692
     - -2.406
     - -1.779
     - 1.079
     - printed
   * - Settled high gain (dB)
     - 13.873
     - 12.440
     - 13.277
     - 15.407
     - printed
   * - Static high-gain S21 (dB)
     - 13.938
     - 12.537
     - 13.312
     - 15.511
     - printed
   * - Low gain less its static S21 (dB)
     - +0.002
     - -0.065
     - +0.023
     - +0.032
     - within 1
   * - High gain less its static S21 (dB)
     - -0.065
     - -0.097
     - -0.034
     - -0.104
     - within 1
   * - Supply current, high gain (mA)
     - 3.903
     - 3.922
     - 2.393
     - 3.712
     - printed
   * - Supply current, low gain against high gain (%)
     - -0.07
     - -0.74
     - +0.45
     - +0.76
     - within 5

Both settle times are the logic's latency. At tt dump_on rose 90.7 ns after
the request for low gain, which is the synchroniser and the output register,
and main_on fell two clock cycles later. The envelope was inside the band
1.6 ns after main_on fell. Toward high gain main_on rose first, and the band
was reached 1.2 ns after dump_on fell. While both groups conduct, the gain
stands 4.8 dB under high gain and 9.8 dB over low gain, so neither direction
settles before the second edge.

The excursion of vcas is the tone's ripple on it. At tt vcas moves 5.1 mV peak
to peak in either high-gain window and 1.6 mV in low gain, while its period
mean moves by 0.32 mV over the whole sequence.

The operating point is solved before the logic has acted, with both selects
low, and main_on rises only at 3.3 ns. The core's current then drifts for more
than 100 ns, so the high gain read before the first request (13.98 dB at tt)
is 0.11 dB above the settled high gain at the end of the run. No row reads
that figure.

Time step
---------

The solver's own error control sets most of the transient's steps, so the
step of the tran line is a ceiling. For the study the header and extracted
netlist of the tt run of ``signoff sim signoff/lna.toml step --corner tt
--samples 0 -j 1`` were given to ``python3 -m nookcoil.step --step 20e-12``,
``--step 10e-12`` and ``--step 5e-12`` at commit 6193cfa, with signoff's
environment for a command bench set by hand. The CPU time is user plus system
time of the whole command, which includes Icarus and the AC decks (under
3 s). The three runs shared the machine with other simulations.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 13 13 12 12 12

   * - Step (ps)
     - Low gain (dB)
     - High gain (dB)
     - Settle low (ns)
     - Settle high (ns)
     - vcas (mV)
     - Points
     - CPU (s)
   * - 20
     - -0.6904
     - 13.8726
     - 154.8
     - 154.4
     - 2.666
     - 179511
     - 1041
   * - 10
     - -0.6904
     - 13.8721
     - 154.8
     - 154.4
     - 2.666
     - 178971
     - 1159
   * - 5
     - -0.6632
     - 13.8944
     - 154.8
     - 154.4
     - 2.677
     - 231112
     - 1118

Halving the step from 20 ps moved the settled gains by under 0.001 dB, and
halving it from 10 ps moved them by 0.027 dB (low gain) and 0.022 dB (high
gain). The settle times did not move, because they follow the clock. The
bench therefore runs at 20 ps, the longest step tried. At 20 ps the longest
step taken was 12.8 ps and the mean 6.1 ps, so 20 ps and 10 ps give nearly the
same run, while at 5 ps 80 % of the steps sit at the ceiling. The 10 ps deck
took 890 s of CPU inside the first signoff run, extraction included, and
1159 s when run again, so the CPU times of the table differ by less than the
machine's own spread. The study was run at tt alone.

The signoff run of the four corners above took 20.5 min of wall time at tt,
17.8 min at ss_hot, 15.6 min at ss_cold and 15.6 min at ff_cold, two runs
at a time. ``signoff run`` gives every run of a command bench one core and by
default uses every core of the machine, so in CI (``make test``) the four
corners of the step bench run side by side on an 8-core machine. A 2-core
machine runs them two at a time.

The study was repeated at tt on commit 1fac969, which draws the input shunt of
note 41, with the same commands. The table below gives the settled gains. The
settle times were 156.0 ns to low gain and 156.9 ns back at every step.

=========  ===============  ================  ============  ========
Step (ps)  Low gain (dB)    High gain (dB)    Time points   CPU (s)
=========  ===============  ================  ============  ========
20         -2.9116          14.1877           172852        704
10         -2.9108          14.1877           172647        673
5          -2.8897          14.2034           229374        753
=========  ===============  ================  ============  ========

Halving the step from 20 ps moved each gain by under 0.001 dB, so 20 ps stands.
The step bench's figures at the four corners on the final core are in note 44
and the README's results table.

42 Core current spread on the extracted core
============================================

Over 64 mismatch samples at tt the extracted core draws 2.996 to 3.459 mA, a
sigma over mean of 3.29 %, with the bias current at 0.531 mA (``signoff sim
signoff/lna.toml startup --corner tt --samples 64 -j 2``, commit 2005d0a, whose
circuits and layout are those of main at 00ea6c4). The bias current itself
spreads by 1.36 %. Over the row's 16 samples the same bench gives 3.069 to
3.459 mA and core_current_spread of 3.57 % against its limit of 4 %
(``--samples 16 -j 1``, same commit).

The spread was split by device group with ``python3 tools/bias_study.py
mismatch --samples 64 --jobs 1 --netlist
build/bias64/spec/startup/tt/cells.spice`` (commit 68cbecf), which runs the
extracted lna_core of that signoff run with the kit's mismatch switched on in
one group at a time. The extracted fingers are grouped by the nets they
connect, and the bench holds high gain with dump_on low, as the startup bench
does. The table below gives the core current's sigma over its mean for each
group.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Group
     - Core (%)
     - Bias (%)
   * - every device
     - 3.29
     - 1.36
   * - M1 and M_B together
     - 2.40
     - 0.04
   * - M_B alone
     - 2.37
     - 0.04
   * - M1 alone
     - 0.81
     - 0.00
   * - reference, mirror and pair together
     - 1.52
     - 1.57
   * - reference pair MN1, MN2 and R1
     - 1.19
     - 1.22
   * - reference mirror MP1 to MP3
     - 0.84
     - 0.86
   * - level shifter MS and diode MT together
     - 0.63
     - 0.13
   * - diode MT alone
     - 0.78
     - 0.15
   * - cascode replica MC
     - 0.18
     - 0.05
   * - level shifter MS alone
     - 0.04
     - 0.03
   * - cascodes M2K, M2M and MD
     - 0.04
     - 0.00
   * - kicker MK
     - 0.00
     - 0.00
   * - every other device
     - 0.00
     - 0.00

Each group's figure carries a sampling error of about 9 % of itself at 64
samples, and because every run uses the same seeds, chance correlations
between groups let the whole exceed the root sum of the parts (3.01 %).

The replica M_B dominates. The extraction keeps each 6 um by 0.13 um finger as
an instance, and the kit gives each one a threshold error of 4.4 mV (3.9 mV um
over the root of its area), so the four fingers of M_B average to 2.2 mV. At
M_B's gm/Id of 11.1 that alone moves the core current by 2.4 %, as measured.
Because M_B must run at M1's current density, its area is set by its current,
and at the present 0.41 mA M1 and M_B together read 2.40 % with every other
device ideal. No change confined to bias_ref or bias_gate can therefore bring
the 64-sample figure under 2.5 %, and none was made. M_B and MC are drawn in
the input array.

A 1:4 replica was tried on a copy of the extracted netlist in which the fingers
of M_B and MC, the diode MT and the 35 fingers of MP3 were each doubled, which
stands for a second replica unit in each row of the array fed by twice the
current. With the same command and seeds at commit 68cbecf it gave a core
current of 3.147 mA and a bias current of 0.946 mA at nominal, and a spread of
2.93 % with every device, 1.76 % for M_B and 2.10 % for M1 and M_B together. A
larger replica alone thus still misses 2.5 %, and the reference (1.52 %) and
the diode MT would have to fall to about half as well.

MT can be made to matter less, but both ways tried cost elsewhere. On the
schematic of commit 68cbecf with MT changed in a scratch copy (``python3
tools/bias_study.py loop-gain`` and a transient at each corner), a 2 um by 2 um
MT keeps its share at tt but, lacking the short device's threshold behaviour,
doubles it at ss_cold and leaves the replica loop 36 degrees of phase margin at
ff_cold. A 0.5 um MT cuts its share to about 1/80 and keeps the margin above
100 degrees at every corner, but raises the core current at tt from 3.20 to
3.35 mA unless MP3 is trimmed.

The target of a sigma over mean under 2.5 % over 64 samples at tt is not met.
It stays in signoff/pending with its best figure, and the attempts are in the
attempts record of the core current's spread. The row core_current_spread
itself (16 samples, at most 4 %) is met. The loop-gain figures of note 10 were
rerun on the schematic at commit 68cbecf and now read a return ratio of 13.2,
a unity gain of 1267 MHz and 74.0 degrees of phase margin at tt.

44 Both modes at the four corners
=================================

The tables below come from ``signoff run signoff/lna.toml`` at commit a738d4c
(SIGNOFF OPEN, with only the four logic rows open), on the extracted core with
the coil models. Each sparams and noise run holds both modes, high gain with
main_on high and low gain with the deck parameter gain_low=1. The first table
gives the S-parameters, the step and NF. S11, S22 and NF are the greatest over
2.40 to 2.48 GHz, and K and delta the least and greatest over 0.1 to 10 GHz.

=====================================  ========  ========  ========  ========
Figure                                 tt        ss_hot    ss_cold   ff_cold
=====================================  ========  ========  ========  ========
high-gain S21 (dB)                     14.249    12.881    13.765    15.693
high-gain S11 (dB)                     -19.43    -20.71    -13.97    -14.95
high-gain S22 (dB)                     -14.30    -13.78    -21.98    -11.35
high-gain K, least                     4.10      5.40      4.45      3.11
high-gain NF (dB)                      1.917     2.494     1.477     1.334
low-gain S21 (dB)                      -2.909    -4.219    -3.355    -1.585
low-gain S11 (dB)                      -10.61    -11.80    -9.44     -9.65
low-gain S22 (dB)                      -16.23    -12.06    -13.70    -12.16
low-gain K, least                      163       209       133       119
low-gain delta, greatest               0.225     0.297     0.267     0.207
low-gain NF (dB)                       8.64      9.75      7.77      7.25
step (dB)                              17.16     17.10     17.12     17.28
low-gain deviation at -10 dBm (dB)     +0.273    -0.033    +0.835    +0.350
=====================================  ========  ========  ========  ========

High-gain delta is 0.994 at every corner. With the bond wire on vdd the step
reads 17.18 to 17.48 dB and low-gain S22 at most -9.71 dB (ff_cold), and over
16 mismatch samples at tt the step reaches at most 17.28 dB. The step bench's
figures of the same run are in the datasheet's table of own rows, and its
settle times are 155 to 159 ns in each direction at every corner.

High gain is held against commit e0bbc46, whose figures are the held rows'
bounds less 0.4 dB of S21 and plus 0.1 dB of NF. The table below gives the
change at each corner.

=======  ====================  ===================
Corner   S21 change (dB)       NF change (dB)
=======  ====================  ===================
tt       -0.138                +0.024
ss_hot   -0.095                +0.033
ss_cold  -0.020                +0.036
ff_cold  -0.245                +0.017
=======  ====================  ===================

In the runs of note 40 the S21 peak moved from 2.35 GHz at tt before the
retune to 2.42 GHz, and sits at 2.38 GHz at ss_hot and 2.48 GHz at ff_cold, and
S21 varies by at most 0.15 dB over the band at any corner.
