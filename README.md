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
| lna_input | gate source drain vcas vss | input device M1, cascode M2, gate-source cap_cmim |
| bias_ref | iout en vdd vss | beta-multiplier reference with rppd, start-up, enable gating |
| bias_gate | iin gate vcas en vdd vss | 1:16 replica of M1 under a replica of M2, RC filter, rppd isolation resistor, cascode gate and its cap_cmim, enable pull-downs |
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
(RESULTS_RUN). Every figure is from the schematic with junction areas and
estimated wire loads. The core is not drawn yet, so no figure is extracted.

RESULTS_TABLE

## 3 Set-up

Two commands do all the set-up and checking. Both need ngspice 45, the IHP
SG13G2 kit under PDK_ROOT and the `signoff` command on the PATH.

```
make typ     # sparams and noise benches at tt, table of S11, S21, NF and K over 2.40 to 2.48 GHz
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both create a Python virtual environment in .venv from requirements.txt.
.ci/run installs the system packages and runs `make test`.

`signoff` is the project's sign-off tool, and the project needs it. It runs the
benches at the corners of signoff/lna.limits.toml and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

## 4 Repository

| Path | Contents |
|---|---|
| circuit/ | the blocks and coils, hand-written SPICE |
| benches/ | sparams, noise, tone, startup and coils benches (plain ngspice decks) |
| nookcoil/ | measurement code: S-parameters, K and delta, NF and noise budget, tone gain, coil L and Q |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | lna.toml, the locked lna.limits.toml and the pending list |
| doc/ | design review table, design notes, attempt records |

The measurement code reads ngspice raw files with spicelib's RawRead. The
specification names numpy, scipy, scikit-rf and pytest but no raw-file reader,
and spicelib reads both the binary and the ascii format that ngspice writes.
The coil L and Q follow equations (11) to (14) of Super Compact RFIC Inductors in
0.18 um CMOS with Copper Interconnects, section II.D.
