# nookcoil-lna

nookcoil-lna is a 2.4 GHz low-noise amplifier IP for the receive path of a
Bluetooth-class radio on IHP SG13G2. It is a cascoded common-source stage with
inductive source degeneration, matched to 50 ohms on chip at both ports, and
runs from 1.08 to 1.32 V over -40 to 85 C. Its three coils are compact, low-Q
stacked spirals. Each is simulated as a lumped stacked-spiral equivalent circuit
(one inductance per layer with mutual coupling to every other layer, series and
via resistance with the metal's temperature coefficient, interlayer capacitance,
and oxide capacitance over substrate resistance), placed outside the drawn core.

## 1 Block diagram

```
                                vdd
                                 |
                           coil_load (Q 3.9)
                                 |             lna_match
                               drain ---- Cs ----+---- rf_out (50 ohm mixer input)
                                 |               |
                    vcas ------ M2               Cp
                                 |               |
 rf_in --- Cin --- coil_gate --- gate --- M1     vss
                                  |        |
                      R_iso (rppd)|      source
 bias_ref -----> bias_gate -------+        |
 (start-up, en)     |                coil_source (Q 9.8)
                    +----> vcas            |
                                          vss
```

The blocks are hand-written SPICE subcircuits in circuit/, one block a file.
lna_core, every block except the coils, is drawn as one layout.

| Block | Ports | Contents |
|---|---|---|
| lna_input | gate source drain vcas vss | input device M1 in eight units, cascode M2, gate-source cap_cmim |
| bias_ref | iout en vdd vss | beta-multiplier reference with rppd, start-up, enable gating |
| bias_gate | iin gate vcas en vdd vss | 1:8 replica of M1 in four units under a replica of M2, RC filter, rppd isolation resistor, cascode gate and its cap_cmim, enable pull-downs |
| lna_load | drain vdd vss | tank capacitor of the tuned load |
| lna_match | drain rf_out vss | series and shunt cap_cmim of the output L-section |
| coil_gate, coil_source, coil_load | a b sub | stacked-spiral equivalent circuits (coil_stack is the shared four-layer netlist) |
| lna_core | rf_in lg_in gate source drain rf_out en vdd vss | the five blocks and the input DC block Cin, drawn by layout/lna_core.py |
| lna | rf_in rf_out en vdd vss | lna_core and the three coils |

The enable pin en is a CMOS input at vdd level. With en low every branch is off
and both the RF gate and the cascode gate are pulled to vss. The start-up circuit
senses the reference's own state, so it acts at power-up, on a slow supply ramp
and on every rise of en.

## 2 Results

The core (every block except the coils) is drawn by layout/lna_core.py. It is
163 um by 106 um, with a core area (lna_core.area_um2) of 17213 um2, and
doc/layout.png is a plot of it made from the GDS by doc/plot_layout.py. Design
note 13 gives its floorplan and the pins where the coils land.

The table below gives the figures of `signoff run signoff/lna_core.toml`
(SIGNOFF PASS: zero DRC errors, LVS match, every row met, the layout fault
caught) and `signoff run signoff/lna.toml` (SIGNOFF OPEN, only the model's rows
open, both circuit faults caught), run at commit 50cc32a on 2026-12-24 and
again by .ci/run on a clean clone of commit 62140d2 (3 min 8 s, pytest 480
passed), which gave the same figures. Rows
marked extracted ran on the Magic extraction of the drawn core (capacitance
only) with the coil models. signoff labels the rows of lna.toml "schematic",
because the coil models have no layout, but its lna_core netlist is the
extraction, and the figures equal those that lna_core.toml labels layout
(design review, case 23). The coil Q rows run on the coil models alone. Rows
marked layout are the project's own measures of the drawn GDS.

Each figure is the row's value at the corner named in the column head. The
corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold
(1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). Rows marked own are the
project's rows beside the specification's; lna_core.toml repeats the binding
rows (S21, S11, K, delta, NF, compression, settling, power) with the same
figures.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 12 or more | 14.83 | 13.39 | 14.08 | 16.42 | extracted |
| S21 over 16 mismatch samples at tt (dB) | 12 or more | 14.61 to 14.88 | | | | extracted |
| S21 of the core between its coils (dB), core_s21 | 12 or more | 14.83 | 13.39 | 14.08 | 16.42 | extracted |
| S11 over 2.40 to 2.48 GHz (dB) | -8 or less | -19.63 | -20.19 | -13.57 | -16.66 | extracted |
| NF over 2.40 to 2.48 GHz (dB) | 4.0 or less (3.0 stretch at tt) | 1.84 | 2.40 | 1.39 | 1.27 | extracted |
| NF over 16 mismatch samples at tt (dB) | 4.0 or less | 1.83 to 1.86 | | | | extracted |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 3.79 | 5.05 | 4.02 | 2.82 | extracted |
| \|delta\|, greatest over 0.1 to 10 GHz | below 1 | 0.9927 | 0.9930 | 0.9932 | 0.9923 | extracted |
| gain at -22 dBm less S21 (dB) | within 1 | -0.035 | -0.053 | 0.018 | -0.060 | extracted |
| settling 2 us after a 100 ns ramp (%) | 2 or less | 8.1e-8 | 5.3e-6 | 2.5e-5 | 3.6e-8 | extracted |
| settling over 16 mismatch samples (%), own | 2 or less | 3.2e-8 to 8.2e-8 | | 2.1e-5 to 2.7e-5 | | extracted |
| power (mW) | 9 or less at tt | 4.47 |  |  |  | extracted |
| gate coil Q at 2.44 GHz | 10 or less at tt | 9.77 |  |  |  | coil model |
| source coil Q at 2.44 GHz | 10 or less at tt | 9.75 |  |  |  | coil model |
| load coil Q at 2.44 GHz | 4 or less at tt | 3.87 |  |  |  | coil model |
| settling 2 us after en rises again (%), own | 2 or less | 9.7e-8 | 8.2e-6 | 3.4e-5 | 7.5e-8 | extracted |
| the same over 16 mismatch samples (%), own | 2 or less | 7.5e-8 to 1.2e-7 | | 2.9e-5 to 3.8e-5 | | extracted |
| off current, en low (uA), own | 1 or less | 0.021 | 0.062 | 0.002 | 0.005 | extracted |
| core current 20 us after a 1 ms ramp, error (%), own | 2 or less | 8.1e-7 | 7.6e-7 | 2.1e-7 | 1.7e-8 | extracted |
| the same over 16 mismatch samples (%), own | 2 or less | 9.7e-9 to 6.1e-7 | | 5.3e-9 to 1.3e-6 | | extracted |
| core current sigma over mean, 16 samples at tt, own | 0.04 or less | 0.0174 | | | | extracted |
| S21 with a 1 nH, 0.5 ohm bond wire on vdd (dB), own | 12 or more | 15.11 | 13.72 | 14.20 | 16.64 | extracted |
| S11 with the bond wire (dB), own | -8 or less | -21.15 | -20.88 | -14.49 | -19.55 | extracted |
| K with the bond wire, own | above 1 | 3.22 | 4.21 | 3.41 | 2.49 | extracted |
| \|delta\| with the bond wire, own | below 1 | 0.9928 | 0.9930 | 0.9931 | 0.9924 | extracted |
| core current change after a 30 mV vdd step (%), own | 0.2 or more | 1.26 | 1.53 | 1.95 | 1.14 | extracted |
| loop overshoot after the step (% of the change), own | 10 or less | 6.0e-5 | 3.8e-4 | 2.7e-4 | 3.9e-6 | extracted |
| loop ringing, ratio of successive peaks, own | 0.3 or less | 0 | 0 | 0 | 0 | extracted |
| N+ parts beyond 20 um of a tie (LU.b), own | 0 | 0 | | | | layout |
| Metal1 wide-line space violations, own | 0 | 0 | | | | layout |
| Metal2 to Metal5 wide-line space violations, own | 0 | 0 | | | | layout |
| 0.6 um space violations beside 10 um lines, own | 0 | 0 | | | | layout |
| TopMetal2 wide-line space violations, own | 0 | 0 | | | | layout |

The startup bench prints the figures below at every corner, with no row. The
settle times are the time to within 2 % of the final core and bias currents.

| Figure, extracted core | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| core current (mA) | 3.20 | 3.24 | 1.87 | 3.01 |
| bias current (mA) | 0.53 | 0.54 | 0.31 | 0.50 |
| power (mW) | 4.47 | 4.08 | 2.35 | 4.63 |
| settle time after the 100 ns ramp (us) | 0.51 | 0.66 | 0.83 | 0.40 |
| settle time after en rises (us) | 0.55 | 0.70 | 0.87 | 0.44 |

Over 16 mismatch samples of the extracted core the core current spans 3.04 to
3.24 mA at tt (sigma 1.7 % of the mean) and 1.74 to 1.89 mA at ss_cold (sigma
2.3 %). On the schematic it was 2.5 % and 3.2 %; the extraction models every
finger as its own device, so more independent draws average out. Design note 9
gives the device groups behind the spread, and doc/corners.rst every figure of
every bench by corner on the schematic. The model rows (S21 of the model against
the transistors, IIP3) are not measured, because the model is not built yet,
and stand in signoff/pending with every other part not built. The two-tone
IIP3, input P1dB and second harmonic of the extracted core are recorded in
doc/iip3.rst by `make iip3`, with the runs that made them.

The noise bench splits F - 1 by device group. M1, M2 and the isolation
resistor are found by the nets on their terminals, and the coils by their
instances. At tt, 2.44 GHz, F of the extracted core is 1.525 (1.83 dB). M1's
gate resistance, which the extraction does not hold, is estimated at 3.4 ohm in
design note 14 and would add about 0.076.

| Group | Share of F - 1 |
|---|---|
| gate coil | 0.305 |
| M1 | 0.111 |
| M2 | 0.036 |
| isolation resistor | 0.031 |
| load coil | 0.027 |
| source coil | 0.011 |
| other (bias, DC block, load and match) | 0.004 |

## 3 Set-up

Two commands do all the set-up and checking. Both need ngspice 45, KLayout,
OpenVAF, the IHP SG13G2 kit under PDK_ROOT and the `signoff` command on the
PATH.

```
make typ     # sparams and noise benches at tt, table of S11, S21, NF and K over 2.40 to 2.48 GHz
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both create a Python virtual environment in .venv from requirements.txt and
draw the core's GDS first (`make gds`, with KLayout), because every bench
simulates the extracted core. .ci/run installs the system packages and runs
`make test`.

The model has a target of its own, which runs its two benches at the four
corners. Each compiles model/lna.va with OpenVAF into its run folder.

```
make model      # bench model (linear fit and S21 against the transistors) and model_tone (g3, c3, IIP3)
```

The layout has three targets of its own.

```
make gds        # draws the core into build/gds/lna_core.gds with layout/lna_core.py
make layout     # make gds, then signoff run on lna_core.toml (DRC, LVS, extraction, rows) and on lna.toml
make plot       # doc/layout.png from the GDS
```

Longer runs stay outside CI and write their records to doc/.

```
make corners    # every bench at the four corners and the 16-seed mismatch runs, doc/corners.rst
make crossings  # every bench once at ss with bcs passives and ff with wcs passives, doc/crossings.rst
make iip3       # two-tone IIP3, gain sweep and second harmonic of the extracted core, doc/iip3.rst
make budget     # noise bench at the four corners, NF budget by device group in doc/budget.rst
make datasheet  # doc/datasheet.rst and its curves from the last signoff runs and the records in doc/
```

make iip3 runs the twotone and sweep benches, which no row uses, with
`signoff sim signoff/lna.toml BENCH --at pin=...`. It writes the gain sweeps to
doc/linearity.csv and takes the model's IIP3 from build/model/iip3.csv where
the model bench has written one (`python3 -m nookcoil.records --help`).

make datasheet runs no simulation. It reads build/signoff/lna and
build/signoff/lna_core, so it follows `make layout`, and it also writes a
Touchstone file of each corner to build/datasheet/.

`tools/bias_study.py` holds two design runs of the gate bias on the schematic:
the core current's spread with mismatch in one device group at a time
(`mismatch`), and the return ratio of the replica loop (`loop-gain`).

`signoff` is the project's sign-off tool, and the project needs it. It runs the
benches at the corners of signoff/lna.limits.toml and signoff/lna_core.limits.toml
and holds each figure to the specification; for the drawn core it also
requires zero DRC errors and an LVS match, and simulates the extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

## 4 Repository

| Path | Contents |
|---|---|
| circuit/ | the blocks and coils, hand-written SPICE |
| layout/ | lna_core.py, the script that draws the core with the kit's PCells; rules.py, the project's own measure of LU.b and the wide-metal spaces |
| benches/ | sparams, noise, tone, startup, package, loop, coils, sweep and twotone benches, and the block, port and two-tone decks of the model benches (plain ngspice decks) |
| nookcoil/ | measurement code: S-parameters, K and delta, NF and noise budget, tone gain and second harmonic, gain sweep, compression point and two-tone IIP3, start-up and loop step, coil L and Q, the model's fit and benches, the corners, crossings, linearity, budget and datasheet pages |
| model/ | lna.va, the Verilog-A model of the amplifier, compiled by OpenVAF in each model run |
| tools/ | design runs of the gate bias on the schematic |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | lna.toml (the amplifier) and lna_core.toml (the drawn core), benches.toml with the benches that both share, the locked lna.limits.toml and lna_core.limits.toml, and the pending list |
| crossings/ | lna_crossings.toml, lna.toml with the crossing corners, outside CI |
| doc/ | design review table, design notes, generated corners, crossings, linearity (iip3.rst, linearity.csv), budget and datasheet pages with their curves, layout.png with its generator plot_layout.py |

The measurement code reads ngspice raw files with spicelib's RawRead. The
specification names numpy, scipy, scikit-rf and pytest but no raw-file reader,
and spicelib reads both the binary and the ascii format that ngspice writes.
The coil L and Q follow equations (11) to (14) of Super Compact RFIC Inductors in
0.18 um CMOS with Copper Interconnects, section II.D.
