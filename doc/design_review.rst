.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and what covers them
.. ----------------------------------------------------------------------------

==========================
nookcoil-lna design review
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by reading and hand calculation,
without simulation, and each finding was fixed in the plan. The table below
gives the failing case, its severity, the fix as built, and the bench, row or
planted fault of signoff/lna.toml that now covers it. Figures in the fix column
come from the signoff runs named in the README's results section.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the input matched, Gm = (Rs - Rg - Rl)/(2 w0 Ls Rs) bounds S21 at
       Gm^2 Rs Rp. A 0.75 nH source coil and a 5 nH load give 11.6 dB at tt
       before cascode loss, under the 12 dB row.
     - high
     - The gain rests on gm. M1 is 192 um wide at about 3.2 mA (gm 33.6 mS at
       ss_hot), the source coil is 0.47 nH and the load coil 6.0 nH. S21 is
       13.6 dB at ss_hot.
     - sparams bench, rows s21, s21_typical and s21_mismatch
   * - 2
     - The bias chain (reference at 1 us, then 250 ns and 150 ns poles) leaves
       the gate 18 to 28 mV short 2 us after the ramp at ss_cold, so the core
       current is 12 to 30 % low.
     - high
     - The mirror filter is 15 ns and R_iso (Cin + Cgs) is 54 ns. The core
       and bias currents are within 2 % of their final values 0.83 us after
       the ramp at ss_cold, so the fallback start-up switch was not needed.
     - startup bench, row startup
   * - 3
     - A settle figure taken at the end of the run compares two unsettled
       points, and a dead reference reads 0 % or NaN while power passes.
     - high
     - The final values and power are read after en has been high for 20 us,
       before the toggle. A core current under 1 mA there reads 100 %.
     - startup bench, rows startup and power, faults no_startup and
       no_startup_enable
   * - 4
     - With M2's gate at vdd its margin at the trough is Vth2 less the coil
       drop and the swing. The coil's full parallel loss gives 0.56 V of swing
       at ff_cold against a Vth2 of about 0.52 V.
     - medium
     - The L-section presents about 220 ohm at the drain. The gain at -22 dBm
       is 0.05 dB under S21 at ff_cold and 0.20 dB under it at ff, 85 C,
       1.08 V.
     - tone bench, row compression; crossing run ff, 85 C, 1.08 V (see the
       design notes)
   * - 5
     - With vcas at vdd only M1 blocks the core when en is low, and a wide M1
       leaks about 1 uA at ff and 85 C.
     - medium
     - en low also pulls vcas to vss, so two off devices are stacked. vcas is
       held at AC ground by a 2.5 pF cap_cmim while on. The off current is
       0.65 uA at ff, 85 C, 1.32 V.
     - startup bench, row off_current; crossing run ff, 85 C, 1.32 V
   * - 6
     - Coils tuned to exactly Q = 10 and 4 sit on the locked bound, so a
       reading of 10.004 fails.
     - medium
     - The coils are tuned to Q = 9.8 and 3.9, and the noise budget carries the
       extra loss.
     - coils bench, rows q_gate, q_source, q_load
   * - 7
     - Cin was left out of the input resonance and of the gate time constant.
       20 kohm with 10 pF is 250 ns at ss_cold.
     - medium
     - Cin is 4 pF, R_iso 11.9 kohm, so R_iso (Cin + Cgs) is about 54 ns. The
       noise bench prints R_iso's share of F - 1 as its own group.
     - noise bench (row nf, share nf_share_iso_resistor), startup bench (row
       startup)
   * - 8
     - The replica mirror sees its own Vgs as Vds while M1 sees 0.40 V at
       ss_cold, so the core runs 16 % low there and 9 % high at ff_cold.
     - medium
     - M_B sits under a replica of M2 with its gate at vcas. In the first
       release M1 carried 15.6 to 15.8 times M_B's current at the four
       corners. The replica is 1:8 since case 9.
     - startup bench (core and bias current printed at every corner), rows
       s21_mismatch and nf_mismatch

2 Second review
===============

A second reading of the plan and the specification raised the cases below,
without simulation. The first two held for the plan and are now rows of
signoff/lna.toml. The third concerns the layout, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up is shown only with a 100 ns ramp and a fast en edge, either of
       which can start a beta multiplier through stray coupling. With a 1 ms
       ramp and en tied to vdd, a start-up pulse can end before vdd is high
       enough, and the amplifier stays off.
     - high
     - The start-up senses the reference's own state and stays on until
       current flows. The startup bench adds a 1 ms ramp with en tied to vdd
       and reads the core current 20 us after it.
     - startup bench, row slow_ramp at every corner
   * - R2
     - No row fails when the amplifier does not restart after en goes low and
       high again, because the locked rows read only values taken before the
       toggle.
     - high
     - Rows at every corner: enable_settle_error_pct at most 2 % against the
       settled currents before the toggle (100 % when either core current is
       under 1 mA), and off_current_ua at most 1 uA.
     - startup bench, rows enable_settle and off_current, fault
       no_startup_enable
   * - R3
     - The binding RF rows could stay on the schematic after the core is
       drawn, because lna.toml is of kind models and lna_core.toml holds one
       row on the core alone.
     - medium
     - Once the core is drawn, every bench of lna.toml must use the extracted
       lna_core at every locked corner, and CI must fail when the schematic is
       used instead. The layout is not drawn yet.
     - pending row layout_rf_rows

3 Found while building
======================

The bias chain failed twice in simulation before it met its rows. Both cases
are written up in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss_cold the level-shifted diode of bias_gate conducted only
       subthreshold current while M_B was off, and the RF gate stayed under
       0.11 V for over 1 ms.
     - high
     - A kicker pmos feeds the reference current to the diode while the
       filtered gate is low.
     - startup bench, rows startup, enable_settle and slow_ramp at ss_cold
   * - B2
     - The reference's output mirror left saturation at ss_cold, 1.08 V.
     - medium
     - The pmos mirror was doubled in width, which leaves 0.15 V across MP3
       at ss_cold.
     - startup bench, core current at ss_cold

4 Review of the first release
=============================

The landed first release was read block by block and its benches were rerun
one corner at a time with ``signoff sim``. The cases below were seen in those
runs or found by reading the design. Cases 14 and 15 come from a reading of
the plan for the drawn core, and concern parts built here. Figures in the fix
column name their runs in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Over 16 mismatch samples at tt the core current spans 3.00 to 3.79 mA
       (sigma 7.7 %), and S21 spans 15.03 to 15.89 dB.
     - medium
     - The dominant pair, found by runs with mismatch in one device group at
       a time, was M1 against M_B. M1 is eight units, M_B four units at 1:8,
       and the reference pair is 2 um long (design note 9). The core current
       spans 3.06 to 3.35 mA, sigma 2.5 %.
     - startup bench, rows core_current_spread at tt and startup_mismatch,
       enable_settle_mismatch and slow_ramp_mismatch at tt and ss_cold, 16
       samples each; rows s21_mismatch and nf_mismatch
   * - 10
     - The replica stack of bias_gate is a feedback loop whose stability only
       the start-up transient showed. A marginal loop can settle after a
       100 ns ramp and still ring on a small disturbance.
     - medium
     - A 30 mV vdd step with a 4 ns edge reaches the loop through vcas on the
       real core. The bench reads overshoot and ringing of the core current
       against the settled change, with a floor on that change. The return
       ratio on the schematic gives a phase margin of 67 to 82 degrees
       (design note 10).
     - loop bench, rows loop_step, loop_overshoot and loop_ringing at every
       corner; ``tools/bias_study.py loop-gain`` (schematic only)
   * - 11
     - At ss_cold the 2 us reading is 4e-5 % off, which hides how long the
       start-up takes.
     - low
     - The startup bench prints settle_time_us and enable_settle_time_us, the
       time to within 2 % after the ramp and after en rises.
     - startup bench, printed at every corner
   * - 12
     - The load coil returns its RF current through vdd and the source coil
       through vss, while the benches hold both ideal.
     - medium
     - The package bench adds a 1 nH, 0.5 ohm bond wire on vdd. It moves S21
       by 0.43 dB at most and leaves K at 2.86 or more, so no decoupling was
       added. Ground return and pad capacitance were run once (design note
       12).
     - package bench, rows package_s21, package_s11, package_k and
       package_delta at every corner
   * - 13
     - coil_stack.spice was included by two coil files, so every run warned
       of a redefined subcircuit, and a real redefinition would go unseen.
     - low
     - lna.spice and the coils bench include it once, and the cell list of
       lna.toml names the leaf cells only.
     - every bench's log
   * - 14
     - The noise budget grouped devices by schematic path, so on a flat,
       renumbered extracted core M1, M2 and R_iso would fall into "other"
       while the shares still add up.
     - high
     - M1, M2 and R_iso are found by their terminal nets in ngspice's
       expanded listing. The budget fails when a named group finds no device
       or "other" holds more than 5 % of F - 1.
     - noise bench; tests of a hierarchical and a flat, renumbered netlist
       in tests/test_noise.py
   * - 15
     - A stability figure taken from a probe in a copy of the loop, or from a
       source on node x, never sees the extracted loop and reads 0 %.
     - high
     - The gating bench excites the core through vdd only. The return ratio
       of the copy is kept as a schematic design figure.
     - loop bench, row loop_step


5 Review of the drawn core
==========================

The cases below were met while the core was drawn and moved onto the extracted
netlist, or come from the plan's review of the drawn core. Figures name their
runs in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - signoff/lna.toml is of kind models, which simulates the schematic
       without a word when the core's layout key is lost, so every row would
       stay met and CI green.
     - high
     - signoff/lna_core.toml, of kind analog, holds the binding rows again as
       own rows (S21, S11, K, delta, NF, compression and start-up at every
       corner, power at tt) on the same benches, which signoff/benches.toml
       defines once for both. Kind analog fails a row whose layout is
       missing.
     - own rows of lna_core.toml
   * - 17
     - A slip in the layout script, such as a row of vias left out of a strap,
       leaves devices unconnected while the schematic still simulates well.
     - high
     - DRC, LVS and extraction of the drawn core in lna_core.toml. A planted
       fault leaves out the Via1 row between the M1 units' source bars and
       the source bus.
     - lvs of lna_core.toml; fault no_source_via
   * - 18
     - Once the core is drawn, every bench simulates its extraction, so a
       circuit fault planted only in the schematic never reaches the netlist
       that is simulated.
     - high
     - The start-up fault removes MS1, MS2 and MS3 from the schematic and from
       the layout script, and its entries rebuild the GDS with make gds. Both
       entries still fail their rows on the extracted core.
     - faults no_startup and no_startup_enable of lna.toml
   * - 19
     - The first drawing gave each cascode column its own middle node, which
       the schematic does not have. LVS refused it.
     - medium
     - A Metal4 link joins the middle nodes of every column (design note 15).
     - lvs of lna_core.toml
   * - 20
     - The extracted netlist joins instance and net names with an underscore
       (xbias_filt), so the noise budget's R_iso group found no device by its
       net names.
     - high
     - Net names are read without instance prefixes (design note 17).
     - noise bench on the extracted core; test of the extracted name forms
       in tests/test_noise.py
   * - 21
     - The kit's LU.b check flags only an N+ area wholly beyond 20 um of a tie,
       so a long finger or a row of units partly out of reach passes it.
     - medium
     - The project's rules script measures every part of each N+ area, and
       its own row holds the count at zero.
     - bench rules and row lu_b of lna_core.toml; tests/test_rules.py
   * - 22
     - The extraction is capacitance only and the model has no gate
       resistance, so the noise of M1's gate resistance is in no figure.
     - medium
     - Estimated from the drawn fingers at 3.4 ohm and simulated once in a
       scratch copy: 12.5 % of F - 1 and 2.07 dB at tt, 2.64 dB at ss_hot
       (design note 14). No change; contacting both finger ends is the
       remedy if margin is needed.
     - design note 14 only; no bench holds it
   * - 23
     - On a figure of lna.toml, signoff writes "met on the schematic" and
       the netlist column of spec/values.csv reads schematic, although the
       core is the Magic extraction (build/signoff/lna/netlists/lna_core.spice)
       and only the coil models are schematic. The figures equal those that
       lna_core.toml labels layout.
     - low
     - No change to the tool. The README marks the rows of lna.toml that run
       on the extracted core.
     - README results table
   * - 24
     - Two fault builds drew the GDS at once and raced on the kit's scratch
       file in the temporary folder. KLayout exited with 0 without drawing,
       the copy kept its unpatched GDS, and the start-up fault went uncaught.
     - high
     - make gds removes the old GDS, draws with a temporary folder of the
       project copy's own and checks that the GDS was written; the script
       exits non-zero on any refusal (design note 19).
     - faults no_startup and no_startup_enable of lna.toml in .ci/run

6 Review of the model plan
==========================

The plan for the Verilog-A model, its fit and its comparison was checked
against the specification before the model was built, by reading and hand
calculation. The table gives each finding and what was built in answer. Figures
come from ``signoff sim signoff/lna.toml model`` and ``model_tone`` at the
corners named, on the extracted core with the coil models, as design note 20
records.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The plan took gm from the drain-shorted amplifier and the output
       transimpedance from the same terminated amplifier. By Norton's theorem
       their product with the input transfer is the amplifier's S21 exactly,
       so the comparison would read about 0 dB for any element values.
     - high
     - Every parameter comes from block runs: each coil alone, the DC block
       alone, the stage with its source grounded and its drain held at vdd,
       and the output network with the gate at AC ground. The terminated
       amplifier gives only the transistors' S21. The error reads +0.18 dB
       at tt, and the model's S11 (-32.8 dB) differs from the transistors'
       (-21.6 dB), which a circular fit could not show.
     - bench model, row model_s21
   * - 26
     - The source coil read from v(source) over the loop current also carries
       the drain current, so l_source came out 43 % low and r_loss 2x high,
       with every value still positive. A wide-band series RLC fit of the
       input would put c_block at about half its drawn value.
     - medium
     - l_source, l_gate and their losses come from each coil alone, c_block
       from the DC block alone (4.07 pF at tt for a drawn 4.06 pF). Each
       element must be positive and the tank's band fit over 2.40 to
       2.48 GHz must leave at most 2 % of its admittance.
     - tests/test_model.py: block runs of known elements given back within
       0.5 %, a second resonance and a wrong sign refused
   * - 27
     - Tone levels of -15 to -6 dBm lie past the class-A limit (the RF drain
       current reaches the bias near -19 dBm at tt), so at most one level
       would fall in a usable window and the fit would fail or fit clipping.
     - high
     - g3 comes from a short two-tone on the transistors at -38 and -32 dBm
       per tone, and the fit fails unless the IM3 slope between them lies in
       2.5 to 3.5 (3.07 at tt).
     - bench model_tone, row iip3 (stretch)
   * - 28
     - IIP3 is read from the size of IM3 alone, so a g3 of the wrong sign
       passes, and the expansive corner ss_cold is not in the long record.
     - medium
     - The fit solves a signed in-phase g3 and a signed quadrature c3 against
       the transistors' complex products, so the sign comes from the phase.
       The model's gain change at -22 dBm is not compared with the tone
       bench's.
     - tests/test_model.py: known coefficients of both signs given back
       through the compiled model
   * - 29
     - Halving M1 also halves its Cgs and lifts vgs, so S21 falls by about
       3 dB, not 6 dB, and the fault would move the model only through the
       copied S21.
     - low
     - With the block fit the model refits from the faulted stage. Under the
       fault the transistors read 11.74, 10.50, 10.80 and 13.03 dB at tt,
       ss_hot, ss_cold and ff_cold, and the model 11.74, 10.55, 10.80 and
       12.90 dB (design note 22).
     - faults half_m1 and half_m1_model
   * - 30
     - The model has no supply or enable pin, so it cannot show the disabled
       state in a larger simulation.
     - low
     - No change. The model is the enabled amplifier's signal path at one
       corner's bias. Enable and supply behaviour are shown on the
       transistors, and the datasheet lists the omission.
     - datasheet, section on what is not covered

7 Review of the drawn core and the model
========================================

The drawn core, its model and the records were read, and their benches rerun
one corner at a time, on the commit that first signed off the model. The
sign-off then passed on a capacitance-only extraction that no bench could fault
for resistance. The table gives each finding, the repair as built and the row,
test or run that now covers it. The figures are in the design notes named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The gate pin reached M1's gates through one cut a level, 30.3 ohms
       (34.8 ohms with the gate bus). Added alone to the capacitance-only
       netlist it gave S21 of 12.34 and 10.96 dB and NF of 3.66 and 4.33 dB
       at tt and ss_hot.
     - high
     - Filled stacks under a TopMetal2 gate strip, 0.287 ohm of cuts against
       a budget of 0.5 ohm (design note 24).
     - rules rows stack_gate and short_landings of lna_core.toml; fault
       thin_gate_stack
   * - 32
     - The vss pin reached the guard ring, M_B's sources, the bias and CV
       through one stack of 39.3 ohms, and the bias current raised the
       replica's source about 21 mV above M1's. Alone it moved the core
       current by +26 % and K to 1.95 at tt.
     - high
     - Three vss branches that meet only at the pin, the replica's return a
       path of its own, every landing filled; the stacks read 0.114 ohm
       together (design note 24).
     - rules row stack_vss; startup bench core current at every corner; row
       core_current_spread
   * - 33
     - The source pin reached M1's sources through eight one-cut stacks,
       3.79 ohms, which moved the core current by -12 % and S21 at ss_hot to
       12.44 dB.
     - high
     - A filled source plate under the source pin, 0.074 ohm against a
       budget of 0.1 ohm.
     - rules row stack_source
   * - 34
     - The sign-off was blind to resistance. With the layout extracted with
       resistance, S21 was 10.68 / 9.06 / 9.58 / 12.51 dB and NF 4.88 /
       5.72 / 4.27 / 3.91 dB at tt / ss_hot / ss_cold / ff_cold while the
       capacitance-only run passed.
     - high
     - Stack and landing rows on every pin of the RF and supply paths, the
       cascode gate fed along a filled bus, and the noise budget reading an
       extraction's NET__ pieces. The resistance record of design note 31
       gives S21 and NF within 0.3 dB of the capacitance-only figures at
       every corner.
     - rules rows of lna_core.toml; design note 31 (a scratch run outside
       CI); tests/test_noise.py with a netlist in pieces
   * - 35
     - M_B and MC were isolated single fingers beside four-finger units with
       shared inner diffusion, so stress and well-proximity effects that the
       kit's models leave out fell unlike on the two sides of the mirror.
     - medium
     - M_B and MC drawn as one unit each of M1's and M2's form between their
       units; the spread over 16 samples at tt reads 3.0 % (design note 26).
     - rules row replica_fingers; row core_current_spread
   * - 36
     - No row bounded S22, and with the 1 nH bond wire S22 reached -6.6 dB at
       ss_cold, because the load coil returns to vdd.
     - medium
     - 20 pF of cap_cmim decoupling in twelve units, each damped by its own
       rppd, on straps of its own to the vdd and vss pins (design note 29).
     - rows s22 and package_s22 of lna.toml at every corner
   * - 37
     - The model's gate node had no DC path, so every model run logged
       singular matrices and reached its operating point only through
       ngspice's transient fallback, while the bench looked only for "error"
       and "fatal".
     - high
     - A 12 kohm bias feed from the gate to vss in model/lna.va. Every ngspice
       run of the model benches fails on a singular matrix, failed gmin or
       source stepping, the transient operating-point fallback and a time step
       too small (design note 33).
     - model and model_tone benches at every corner; tests/test_model.py with
       a log line of each kind and a deck with a floating node
   * - 38
     - The transfer was a pure cubic. At ss_cold its fit was expansive, so at
       0 dBm the model gained 17.7 dB where the transistors gave 4.3 dB, and
       at tt its P1dB was near -4.3 dBm against -13.5 dBm.
     - high
     - Two bounds of their own, on M1's current and on the drain's swing,
       fitted at every corner to the transistors' gain from -30 to -5 dBm,
       with the cubic terms fading at large swings (design notes 32 and 34).
     - row model_compression (model less transistors at -10 dBm, within 1 dB)
       at every corner
   * - 39
     - The model held only S21 at one frequency. y21's phase was dropped and
       no reverse path existed, so its S11 was -32.8 dB against -21.6 dB (a
       vector difference of 0.095 at tt).
     - medium
     - y21's phase as a cascode lag, a reverse path from the stage's y12, and
       the input impedance that the block fit misses at 2.44 GHz added to the
       gate branch, never from S21 (design note 32).
     - rows model_s11 and model_s22 (vector difference at most 0.1 over the
       band) at every corner
   * - 40
     - The model's IIP3 moved with the time step (4.13 dBm at 1 ps, 4.29 dBm
       at 2 ps, 4.66 dBm at 5 ps), and the fit took IM3 slopes from 2.5 to
       3.5 where the records took 2.7 to 3.3.
     - medium
     - One 5 ps step with even steps (reltol 1e-4) and a 1 nV Newton tolerance
       for every two-tone of the fit and the record, slopes 2.7 to 3.3 in both,
       and the model's long two-tone read at the fit's level (design note 35).
     - row model_step (IIP3 change at half the step, at most 0.1 dB) at every
       corner
   * - 41
     - make datasheet failed on the current runs, because a command bench's
       folder holds command.log and no run.log, and it had rewritten a curve
       before it stopped. The datasheet, README and corners page still gave
       schematic figures from before the wire loads were removed.
     - medium
     - Run folders are read from whichever log they hold; every table, curve
       and Touchstone file is built before any is written; make corners and
       make crossings run on the extracted core; the README keeps one table
       of the locked rows and points to the datasheet; the ground-return
       figures are a record of make integration (design notes 27 and 28).
     - tests/test_datasheet.py and tests/test_corners.py with a command
       bench's folder; doc/corners.rst, doc/crossings.rst, doc/iip3.rst,
       doc/integration.rst and doc/datasheet.rst regenerated on the final core

8 Review of the gain step
=========================

The plan of the gain step, the repairs after commit e0bbc46 and the gain
step's work order were read against the landed circuit and its runs, by
reading and hand calculation, with the startup bench rerun at 16 and 64 seeds.
Rows 42 to 53 answer findings 29 to 35 and 37 to 41 of the design review, in
that order. Finding 36, on the datasheet generator, is answered with the
datasheet of both modes. The figures are in the design notes named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - With the dump group's drains on vdd, five sixths of M1's signal
       current in low gain crosses the 1 nH bond wire that also feeds the
       load coil, and the coil passes that voltage to the drain, so the step
       falls to about 11 dB.
     - high
     - MD's drains go to vdump, a node of its own with 10 pF of cap_cmim
       beside MD and a feed of its own from vdd (design note 37).
     - rows package_step and package_s22_low, both modes under the bond
       wire, at every corner
   * - 43
     - At -10 dBm M1 runs class AB in both modes, so steering the cascode
       current does not relieve it, and the low-gain compression may be set
       by M1 alone.
     - high
     - The low-gain gain was swept against input level from -30 to -4 dBm at
       tt and ss_cold (design note 39). On the extracted core M1's expansion
       reached 1.1 dB at ss_cold, so a switched shunt at rf_in now takes about
       1.9 dB off the input level in low gain (design note 41 and the
       attempts record of compression_low).
     - row compression_low at every corner; the model's low-gain bounds come
       with the model in both modes
   * - 44
     - Drivers fed from vcas would pull it down by about 0.3 V at each change,
       taking M1, M2K and the replica out of saturation.
     - medium
     - Each driver's high rail is fed from vdd through an en-gated pmos with
       2 pF of its own. vcas feeds no driver (design note 37).
     - row step_vcas (vcas's greatest excursion, at most 30 mV) at every
       corner
   * - 45
     - Port rows of the model as a difference in dB are ill-conditioned near
       a good match.
     - medium
     - The model's S11 and S22 are compared as a vector difference over the
       band (design note 32).
     - rows model_s11 and model_s22 (at most 0.1) at every corner
   * - 46
     - The dwell was said to stop chatter, and a reversal inside the dwell
       takes up to fourteen cycles, most of a 0.5 us settle budget.
     - medium
     - No hysteresis is claimed. A request after the dwell has 0.5 us in each
       direction, and the reversal inside the dwell is given 1 us on the
       logic's bench around the model (design note 37).
     - rows step_settle_low and step_settle_high at every corner; the
       reversal row comes with the logic's bench
   * - 47
     - The core current's sigma over mean is near 3.4 % over 64 seeds, so a
       16-seed estimate can trip the 4 % row without any change in the
       design.
     - medium
     - The sigma was split by device group on the extraction with 64 seeds
       and the dominant group resized (design note 42).
     - row core_current_spread; the 64-seed run of design note 42
   * - 48
     - S21 at ss_hot is 0.98 dB over 12 dB on the extraction, the gain peaks
       near 2.37 GHz, and the step's devices add capacitance at M1's drain.
     - medium
     - The drain tank and output match were retuned on the extraction and
       the gain centred on the band (design note 40). High gain is held
       within 0.4 dB of S21 and 0.1 dB of NF of commit e0bbc46 at each
       corner (design note 44).
     - rows s21_held and nf_held at each corner
   * - 49
     - One inverting driver would put the amplifier in low gain after reset
       and turn make-before-break into break-before-make.
     - medium
     - Both drivers are non-inverting, so main_g follows main_on and dump_g
       follows dump_on (design note 37).
     - rows step_gain_low and step_gain_high (each mode's settled gain in
       the step bench against its static S21) at every corner
   * - 50
     - vdump's feed was sized on the quiescent dump current, but at -10 dBm
       M1's average current reaches about 5.4 mA at ss_hot, and a 150 ohm
       feed would take MD into triode.
     - medium
     - A feed of about 58 ohm at typical and 10 pF on vdump, sized on the
       -10 dBm average current at ss_hot (design note 37).
     - row compression_low at every corner
   * - 51
     - An AC analysis linearises where the logic is in reset, so the step
       bench's own AC run gives high gain only, and the supply row and the
       windows after each request were misplaced.
     - medium
     - The step bench is a command bench that runs static AC decks of both
       modes beside the transient, with a 0.5 us window after each request
       and the supply row on it (design note 43).
     - rows step_gain_low, step_gain_high and step_current at every corner
   * - 52
     - The step bench's cost was underestimated, so CI would pass 20
       minutes.
     - medium
     - Two changes in about 1.1 us at the longest time step at which halving
       it moves each settled gain by under 0.1 dB, the four corners side by
       side (design note 43).
     - .ci/run's time on a clean clone, given with each issue's close
   * - 53
     - An input shunt cuts about 2.6 dB at S11 of -8 dB on the landed match,
       not 4 dB.
     - medium
     - The shunt was sized for about 1.9 dB, with low-gain S11 near -9.5 dB
       at ss_cold and ff_cold and the step under 18 dB (design note 41).
     - rows compression_low and s11_low at every corner

9 Found while building the gain step
====================================

The table gives what the runs of the gain step turned up beyond the review.
Rows marked open are not repaired yet and stand in the closing note of the work.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - On the extracted core M1's expansion at -10 dBm in low gain reached
       1.11 dB at ss_cold, where the schematic had given 0.93 dB.
     - high
     - The switched input shunt lna_relief (design note 41).
     - row compression_low at every corner; the attempts record of
       compression_low
   * - 55
     - The rules bench counts every cut under the vss pin's TopMetal2 as one
       parallel array, so the shunt's own stack took the vss figure from
       0.113 to 0.049 ohm while the guard ring's path did not change.
     - low
     - Open. The row stays met on the figure before the shunt (design note
       41).
     - row stack_vss of lna_core.toml, reading low
   * - 56
     - The startup bench's off current is read at a single point of a
       transient. Under mismatch it reads down to -1.56 uA at tt, and in the
       signoff run of commit a738d4c it reads -0.86 uA at ss_cold without
       mismatch, so a current still flowing back into vdd can pass the 1 uA
       row.
     - low
     - Open. The reading should be an average over a settled window, with a
       bound below as well as above.
     - row off_current at every corner, reading low
   * - 57
     - The 64-sample spread of the core current stays at 3.29 %, over the
       2.5 % target, because the replica M_B's area is set by its current.
     - medium
     - Open after three attempts (design note 42 and its attempts record).
     - signoff/pending; row core_current_spread (16 samples, at most 4 %)
   * - 58
     - In high gain at -10 dBm the off switch MT sees 1.96 V drain-source at
       ff_cold, over 1.5 V. The linearity record predates the gain step.
     - medium
     - Open, datasheet sections 3 and 8 warn.
     - no bench reads device voltages
