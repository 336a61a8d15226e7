.. ----------------------------------------------------------------------------
.. compression_low.rst  attempts at the low-gain -10 dBm row
.. ----------------------------------------------------------------------------

=========================================
Attempts at the row compression_low
=========================================

The own row compression_low holds the low-gain gain at a -10 dBm tone at
2.44 GHz, less low-gain S21, within 1 dB at every corner on the extracted core.

1 Missed on the extracted core
==============================

On the schematic at commit 29e88b5 the deviation read 0.44 dB at tt and
0.93 dB at ss_cold (design note 39), so no input-side relief was added. On the
extracted core of commit 45cf708, after the drain retune of design note 40,
``signoff sim signoff/lna.toml tone --corner C --samples 0 --at gain_low=1 --at
pin=-10 -j 2`` gave the figures below. The row is missed at ss_cold, where M1
sits nearest to weak inversion and its gain expands most in class AB.

=======  ===============  ================
Corner   deviation (dB)   low-gain S21 (dB)
=======  ===============  ================
tt       +0.498           -0.613
ss_hot   -0.105           -2.252
ss_cold  +1.114           -1.465
ff_cold  +0.742           +0.958
=======  ===============  ================

The low-gain sweep of the same commit (``signoff sim signoff/lna.toml sweep
--corner tt,ss_cold --samples 0 --at gain_low=1 --at
pin=-30,-20,-16,-13,-10,-8,-6,-4 -j 2``) gives the gain at ss_cold as -1.47,
-1.35, -1.11, -0.74, -0.35, -0.34, -0.68 and -1.39 dB, so the deviation falls
by about 0.13 dB for each dB taken off the input level near -10 dBm.

2 Attempt 1: switched shunt at rf_in
====================================

lna_relief puts an rppd of 10 um by 1.5 um in series with a 20 um nmos from
rf_in to vss, with the gate on dump_g, so the shunt is on in low gain only. It
was first tried on the extracted core of commit 45cf708 with the shunt placed
in circuit/lna.spice beside the core, driven from dump_on (a scratch run, not
committed). The table below gives those runs, made with the same commands.

=======  ===============  ================  ==================  ==========
Corner   deviation (dB)   low-gain S21      low-gain S11 max    step (dB)
                          (dB)              (dB)
=======  ===============  ================  ==================  ==========
tt       +0.275           -2.894            not run             not run
ss_cold  +0.839           -3.350            -9.44               17.11
ff_cold  not run          -1.572            -9.67               17.27
=======  ===============  ================  ==================  ==========

With an ideal 60 ohm resistor in place of the rppd, high-gain S21 at tt moved
from 14.251 to 14.248 dB, and with the rppd high-gain NF at tt moved from 1.911
to 1.918 dB. The drawn shunt's figures are in design note 41.
