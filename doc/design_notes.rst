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
