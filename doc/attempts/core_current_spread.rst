.. ----------------------------------------------------------------------------
.. core_current_spread.rst  attempts at the 64-sample spread target
.. ----------------------------------------------------------------------------

================================================
Attempts at the core current's spread
================================================

The target is a sigma over mean of the core current under 2.5 % over 64
mismatch samples at tt on the extracted core, with the bias current near
0.5 mA. The core as built reads 3.29 % (design note 42, ``signoff sim
signoff/lna.toml startup --corner tt --samples 64 -j 2`` at commit 2005d0a).
Every attempt below was made on a copy of the extracted netlist or the
schematic with ``python3 tools/bias_study.py``, and none was drawn.

1 Attempt 1: a 1:4 replica
==========================

The fingers of M_B and MC, the diode MT and MP3 were doubled on a copy of the
extracted netlist, which stands for a second replica unit in each row of the
input array. The spread fell to 2.93 %, with 1.76 % from M_B, and the bias
current rose to 0.946 mA (``python3 tools/bias_study.py mismatch --samples 64
--jobs 1 --netlist ...`` at commit 68cbecf). It misses 2.5 % and doubles the
bias current.

2 Attempt 2: a 2 um by 2 um diode MT
====================================

On the schematic at commit 68cbecf, a long MT kept its share of the spread at
tt but doubled it at ss_cold, and the replica loop kept only 36 degrees of
phase margin at ff_cold (``python3 tools/bias_study.py loop-gain``). Its
64-sample spread was not run, because the loop margin ruled it out.

3 Attempt 3: a 0.5 um diode MT
==============================

On the same schematic, a 0.5 um MT cut its share of the spread to about 1/80
and kept more than 100 degrees of margin at every corner, but raised the core
current at tt from 3.20 to 3.35 mA with MP3 unchanged. With M_B's 2.37 % left
in place the whole cannot fall under 2.5 %, so its 64-sample spread was not
run.

4 Status
========

After three attempts the target stays open in signoff/pending with the best
figure of the core as built, 3.29 %. The analysis of design note 42 shows that
M_B's share alone (2.37 %) follows from its area at M1's current density, so
reaching 2.5 % needs about twice the bias current or a lower gm/Id in M1.
