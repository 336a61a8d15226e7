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

| Block | Ports | Contents |
|---|---|---|
| lna_input | gate source drain vcas vss | input device M1 in eight units, cascode M2, gate-source cap_cmim |
| bias_ref | iout en vdd vss | beta-multiplier reference with rppd, start-up, enable gating |
| bias_gate | iin gate vcas en vdd vss | 1:8 replica of M1 in four units under a replica of M2, RC filter, rppd isolation resistor, cascode gate and its cap_cmim, enable pull-downs |
| lna_load | drain vdd vss | tank capacitor of the tuned load |
| lna_match | drain rf_out vss | series and shunt cap_cmim of the output L-section |
| coil_gate, coil_source, coil_load | a b sub | stacked-spiral equivalent circuits (coil_stack is the shared four-layer netlist) |
| lna_core | rf_in lg_in gate source drain rf_out en vdd vss | the five blocks and the input DC block Cin |
| lna | rf_in rf_out en vdd vss | lna_core and the three coils |

The enable pin en is a CMOS input at vdd level. With en low every branch is off
and both the RF gate and the cascode gate are pulled to vss. The start-up circuit
senses the reference's own state, so it acts at power-up, on a slow supply ramp
and on every rise of en.

## 2 Results

The table below gives the figures of the final `signoff run signoff/lna.toml`
(run at commit 274de6c on 2026-12-24, SIGNOFF OPEN). Every figure is from the schematic with junction areas and
estimated wire loads. The core is not drawn yet, so no figure is extracted.

Each figure is the row's value at the corner named in the column head. The
corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold
(1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 12 or more | 15.29 | 13.80 | 14.58 | 16.89 |
| S21 over 16 mismatch samples at tt (dB) | 12 or more | 15.03 to 15.89 | | | |
| S11 over 2.40 to 2.48 GHz (dB) | -8 or less | -17.10 | -18.68 | -14.41 | -15.17 |
| NF over 2.40 to 2.48 GHz (dB) | 4.0 or less (3.0 stretch at tt) | 1.80 | 2.35 | 1.33 | 1.24 |
| NF over 16 mismatch samples at tt (dB) | 4.0 or less | 1.75 to 1.83 | | | |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 4.40 | 5.93 | 4.90 | 3.29 |
| \|delta\|, greatest over 0.1 to 10 GHz | below 1 | 0.9926 | 0.9929 | 0.9931 | 0.9922 |
| gain at -22 dBm less S21 (dB) | within 1 | -0.027 | -0.045 | 0.029 | -0.057 |
| settling 2 us after a 100 ns ramp (%) | 2 or less | 1.3e-7 | 6.9e-6 | 4.0e-5 | 8.2e-8 |
| power (mW) | 9 or less at tt | 4.24 | 3.77 | 2.23 | 4.53 |
| gate coil Q at 2.44 GHz | 10 or less at tt | 9.77 | | | |
| source coil Q at 2.44 GHz | 10 or less at tt | 9.75 | | | |
| load coil Q at 2.44 GHz | 4 or less at tt | 3.87 | | | |
| settling 2 us after en rises again (%) | 2 or less (own row) | 1.4e-7 | 1.0e-5 | 4.9e-5 | 4.1e-8 |
| off current, en low (uA) | 1 or less (own row) | 0.014 | 0.037 | 0.001 | 0.005 |
| core current 20 us after a 1 ms ramp, error (%) | 2 or less (own row) | 1.3e-7 | 2.9e-7 | 2.1e-7 | 3.0e-7 |
| core current (mA) | | 3.20 | 3.16 | 1.87 | 3.11 |
| bias current (mA) | | 0.33 | 0.33 | 0.19 | 0.32 |

Power at the corners other than tt is printed by the startup bench and judged
only at tt. The model rows (S21 of the model against the transistors, IIP3)
are not measured, because the model is not built yet, and stand in
signoff/pending with every other part not built.

The noise bench splits F - 1 by device group. At tt, 2.44 GHz, F is 1.513
(1.80 dB).

| Group | Share of F - 1 |
|---|---|
| gate coil | 0.305 |
| M1 | 0.113 |
| isolation resistor | 0.031 |
| load coil | 0.025 |
| M2 | 0.025 |
| source coil | 0.012 |
| bias, DC block, load and match, other | 0.003 |

## 3 Set-up

Two commands do all the set-up and checking. Both need ngspice 45, the IHP
SG13G2 kit under PDK_ROOT and the `signoff` command on the PATH.

```
make typ     # sparams and noise benches at tt, table of S11, S21, NF and K over 2.40 to 2.48 GHz
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both create a Python virtual environment in .venv from requirements.txt.
.ci/run installs the system packages and runs `make test`.

Longer runs stay outside CI and write their records to doc/.

```
make corners    # every bench at the four corners and the 16-seed mismatch runs, doc/corners.rst
make crossings  # every bench once at ss with bcs passives and ff with wcs passives, doc/crossings.rst
```

`tools/bias_study.py` holds two design runs of the gate bias on the schematic:
the core current's spread with mismatch in one device group at a time
(`mismatch`), and the return ratio of the replica loop (`loop-gain`).

`signoff` is the project's sign-off tool, and the project needs it. It runs the
benches at the corners of signoff/lna.limits.toml and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

## 4 Repository

| Path | Contents |
|---|---|
| circuit/ | the blocks and coils, hand-written SPICE |
| benches/ | sparams, noise, tone, startup, package, loop and coils benches (plain ngspice decks) |
| nookcoil/ | measurement code: S-parameters, K and delta, NF and noise budget, tone gain, start-up and loop step, coil L and Q, the corners and crossings pages |
| tools/ | design runs of the gate bias on the schematic |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | lna.toml, the locked lna.limits.toml and lna_core.limits.toml, and the pending list |
| crossings/ | lna_crossings.toml, lna.toml with the crossing corners, outside CI |
| doc/ | design review table, design notes, generated corners and crossings pages |

The measurement code reads ngspice raw files with spicelib's RawRead. The
specification names numpy, scipy, scikit-rf and pytest but no raw-file reader,
and spicelib reads both the binary and the ascii format that ngspice writes.
The coil L and Q follow equations (11) to (14) of Super Compact RFIC Inductors in
0.18 um CMOS with Copper Interconnects, section II.D.
