.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met and how they were mended
.. ----------------------------------------------------------------------------

========================
nookcoil-lna design notes
========================

Each note below records a failure met while the first cut was built, with its
cause and its fix. Figures name the run that gave them.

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
joins the diode's share and leaves the 1:16 ratio of M1 to M_B between 15.6 and
15.8 at the four corners.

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

Two crossings of the review were run once with ``signoff sim`` on the ff_cold
corner moved by ``--at`` (ff transistors, bcs passives). At 85 C and 1.08 V the
tone bench gave a gain at -22 dBm 0.20 dB under S21, with 5.0 mA in the core.
At 85 C and 1.32 V the startup bench gave an off current of 0.51 uA and every
settle figure under 1e-6 %. The crossings of ss transistors with bcs passives
and of ff transistors with wcs passives were not run.
