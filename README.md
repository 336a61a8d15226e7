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
                              coil_load            lna_match
                                   |
                                 drain ----------- Cs ---+--- rf_out (50 ohm mixer input)
                                   |                     |
                       +-----------+-----+               Cp
                       |                 |               |
           vcas ---- M2K     main_g --- M2M (7)          vss       vdump --- rppd --- vdd
                       |                 |                          |
                       +-------+---------+--- MD (5) ---------------+--- 10 pF --- vss
                               |              |
                              mid           dump_g
                               |
 rf_in --- Cin --- coil_gate --- gate --- M1
   |                              |        |
 lna_relief           R_iso (rppd)|      source
 bias_ref -----> bias_gate -------+        |
 (start-up, en)     |                coil_source
                    +----> vcas            |
                                          vss

 gain_low --> gain_ctrl --> main_on --> lna_step --> main_g
 clk, rst_n   (RTL)     --> dump_on --> (drivers) --> dump_g
 en           low_gain <--                en-gated rail
```

The blocks are hand-written SPICE subcircuits in circuit/, one block a file, and
the gain-step logic gain_ctrl is synthesisable SystemVerilog in rtl/.
lna_core, every analog block except the coils, is drawn as one layout. The table
below lists the blocks and their ports.

| Block | Ports | Contents |
|---|---|---|
| lna_input | gate source drain main_g dump_g vcas vdump vss | input device M1 in eight units, cascode in eight units (M2K on vcas, seven M2M on main_g), dump group MD of five units to vdump, gate-source cap_cmim |
| lna_step | main_on dump_on en vdd vss main_g dump_g vdump | two non-inverting cascode-gate drivers on an en-gated rail of their own, each with its cap_cmim, and vdump's rppd feed and 10 pF decoupling |
| lna_relief | rf_in dump_g vss | rppd shunt from rf_in to vss through an nmos on dump_g, on in low gain only |
| bias_ref | iout en vdd vss | beta-multiplier reference with rppd, start-up, enable gating |
| bias_gate | iin gate vcas en vdd vss | 1:8 replica of M1, one unit drawn as M1's, under a replica of M2, RC filter, rppd isolation resistor, cascode gate and its cap_cmim, enable pull-downs |
| lna_load | drain dump_g vdd vss | tank capacitor of the tuned load and its low-gain trim |
| lna_match | drain rf_out vss | series and shunt cap_cmim of the output L-section |
| lna_decap | vdd vss | 20 pF of supply decoupling in twelve cap_cmim units, each damped by its own rppd |
| coil_gate, coil_source, coil_load | a b sub | stacked-spiral equivalent circuits (coil_stack is the shared four-layer netlist) |
| lna_core | rf_in lg_in gate source drain rf_out en main_on dump_on vdd vss | the analog blocks and the input DC block Cin, drawn by layout/lna_core.py |
| lna | rf_in rf_out en main_on dump_on vdd vss | lna_core and the three coils |
| gain_ctrl | clk rst_n en gain_low main_on dump_on low_gain | control logic of the gain step, on the radio's 32 MHz clock |

The gain step has two modes. In high gain main_on is high and dump_on low, so M2K
and M2M carry M1's current into the tank. In low gain main_on is low and dump_on
high, so five sixths of M1's signal current flow through MD into vdump, which is
decoupled on chip, and S21 falls by the step. gain_ctrl changes the mode make
before break and holds each mode for at least eight clock cycles. Reset and en
low both give high gain.

The enable pin en is a CMOS input at vdd level, and so are main_on and dump_on.
With en low every branch is off and the RF gate and all the cascode gates are
pulled to vss. The start-up circuit senses the reference's own state, so it acts
at power-up, on a slow supply ramp and on every rise of en.

## 2 Results

The table below gives the locked rows of the specification at the four corners.
It is written by `make datasheet`, which names the runs it reads. Rows marked
extracted ran on the Magic extraction of the drawn core (capacitance only) with
the coil models, and extracted layout marks the same netlist in the core's own
run. Rows marked schematic ran on the coil models alone, and rows marked model
on the Verilog-A model of the amplifier. The datasheet, doc/datasheet.rst, gives
everything else: the project's own rows, margins, mismatch, start-up, the noise
budget, linearity, integration conditions, the model and the layout.

<!-- results table, written by make datasheet from the runs it names -->
The figures come from `signoff run signoff/lna.toml` (SIGNOFF OPEN, commit a738d4c,
finished 2026-12-25 03:36 UTC), and a row of signoff/lna_core.limits.toml alone from
`signoff run signoff/lna_core.toml`. The locked rows come first, then the project's own
rows of the step and of low gain. A mismatch row gives its worst sample.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 dB | 14.25 | 12.88 | 13.76 | 15.69 | extracted |
| S21 at 2.44 GHz, typical corner | at least 12 dB | 14.25 |  |  |  | extracted |
| S21 at 2.44 GHz over mismatch | at least 12 dB | 14.07 |  |  |  | extracted |
| S11 over 2.40 to 2.48 GHz | at most -8 dB | -19.43 | -20.71 | -13.97 | -14.95 | extracted |
| Rollett K, least over 0.1 to 10 GHz | at least 1 | 4.096 | 5.399 | 4.453 | 3.108 | extracted |
| \|delta\|, greatest over 0.1 to 10 GHz | 0 to 1 | 0.9938 | 0.994 | 0.9941 | 0.9935 | extracted |
| NF over 2.40 to 2.48 GHz, from .noise | 0 to 4 dB | 1.917 | 2.494 | 1.477 | 1.334 | extracted |
| NF over 2.40 to 2.48 GHz over mismatch | 0 to 4 dB | 1.936 |  |  |  | extracted |
| NF over 2.40 to 2.48 GHz at typical (stretch) | 0 to 3 dB | 1.917 |  |  |  | extracted |
| gain at a -22 dBm tone at 2.44 GHz less small-signal S21 | -1 to 1 dB | -0.05081 | -0.06051 | 0.01241 | -0.08515 | extracted |
| bias current 2 us after a 100 ns supply ramp, against its final value | at most 2 % | 3.924e-06 | 4.974e-06 | 5.33e-08 | 1.738e-07 | extracted |
| power at typical, 1.2 V and 27 C | at most 9 mW | 4.472 |  |  |  | extracted |
| gate coil Q at 2.44 GHz from y11, far port grounded | 0 to 10 | 9.765 |  |  |  | schematic |
| source coil Q at 2.44 GHz from y11, far port grounded | 0 to 10 | 9.752 |  |  |  | schematic |
| load coil Q at 2.44 GHz from y11, far port grounded | 0 to 4 | 3.869 |  |  |  | schematic |
| model S21 less transistor S21 at 2.44 GHz | -1 to 1 dB | -0.03962 | -0.02483 | -0.1934 | -0.0706 | model |
| IIP3 of the model (stretch) | at least -10 dBm | 1.236 | 0.988 | 0.2354 | -1.845 | model |
| failed checks of the gain-step logic's self-checking bench around the model | at most 0 | not measured |  |  |  | RTL |
| outputs of the gain-step logic that are X or Z during and after reset, in Icarus | at most 0 | 0 |  |  |  | RTL |
| violations of the gain-step logic after routing in the kit's OpenROAD flow | at most 0 | not measured |  |  |  | RTL |
| worst setup slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 ns | not measured |  |  |  | RTL |
| worst hold slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 ns | not measured |  |  |  | RTL |
| S21 at 2.44 GHz of the extracted core between its coils | at least 12 dB | 14.25 | 12.88 | 13.76 | 15.69 | extracted layout |
| high-gain S21 less low-gain S21 at 2.44 GHz, both modes in one run | 12 to 18 dB | 17.16 | 17.1 | 17.12 | 17.28 | extracted |
| high-gain S21 less low-gain S21 at 2.44 GHz, 16 mismatch samples | 12 to 18 dB | 17.28 |  |  |  | extracted |
| low-gain S11 over 2.40 to 2.48 GHz | at most -8 dB | -10.61 | -11.8 | -9.439 | -9.648 | extracted |
| low-gain S22 over 2.40 to 2.48 GHz | at most -8 dB | -16.23 | -12.06 | -13.7 | -12.15 | extracted |
| low-gain Rollett K, least over 0.1 to 10 GHz | at least 1 | 162.7 | 209 | 133.4 | 119.3 | extracted |
| low-gain \|delta\|, greatest over 0.1 to 10 GHz | 0 to 1 | 0.2254 | 0.2974 | 0.2668 | 0.2069 | extracted |
| low-gain gain at a -10 dBm tone at 2.44 GHz less low-gain S21 | -1 to 1 dB | 0.2728 | -0.03348 | 0.8348 | 0.3503 | extracted |
| low-gain NF over 2.40 to 2.48 GHz, printed with no upper bound | at least 0 dB | 8.636 | 9.752 | 7.767 | 7.248 | extracted |
| high-gain S21 less low-gain S21 at 2.44 GHz, vdd through a 1 nH, 0.5 ohm bond wire | 12 to 18 dB | 17.3 | 17.2 | 17.18 | 17.48 | extracted |
| low-gain S22 over 2.40 to 2.48 GHz, vdd through a 1 nH, 0.5 ohm bond wire | at most -8 dB | -13.21 | -12.25 | -17.47 | -9.712 | extracted |
| from the request for low gain until the -22 dBm tone at the output stays within 1 dB of its settled level | at most 500 ns | 156 | 158.5 | 157.3 | 154.8 | extracted |
| from the request for high gain until the -22 dBm tone at the output stays within 1 dB of its settled level | at most 500 ns | 156.9 | 158.9 | 158.1 | 156 | extracted |
| greatest excursion of vcas from its value before the first request, over both steps | at most 30 mV | 2.841 | 2.075 | 2.319 | 4.01 | extracted |
| settled low gain in the step sequence less the static S21 of low gain at 2.44 GHz | -1 to 1 dB | -0.007365 | -0.06763 | -0.01714 | 0.03237 | extracted |
| settled high gain after the return less the static S21 of high gain at 2.44 GHz | -1 to 1 dB | -0.06443 | -0.08175 | -0.01587 | -0.09402 | extracted |
| supply current in low gain against high gain in the step sequence | -5 to 5 % | -2.669 | -2.516 | -3.761 | -3.039 | extracted |
<!-- end of the results table -->

## 3 Set-up

Two commands do all the set-up and checking. Both need ngspice 45 with its
Icarus bridge (ivlng), Icarus Verilog, KLayout, OpenVAF, the IHP SG13G2 kit
under PDK_ROOT and the `signoff` command on the PATH.

```
make typ     # sparams and noise benches at tt, table of S11, S21, NF and K over 2.40 to 2.48 GHz
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Both create a Python virtual environment in .venv from requirements.txt and
draw the core's GDS first (`make gds`, with KLayout), because every bench
simulates the extracted core. .ci/run installs the system packages and runs
`make test`.

`signoff` is the project's sign-off tool, and the project needs it. It runs the
benches at the corners of signoff/lna.limits.toml and signoff/lna_core.limits.toml
and holds each figure to the specification. For the drawn core it also requires
zero DRC errors and an LVS match, and simulates the extraction. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending.

The measurement code reads ngspice raw files with spicelib's RawRead. The
specification names numpy, scipy, scikit-rf and pytest but no raw-file reader,
and spicelib reads both the binary and the ascii format that ngspice writes.
The coil L and Q follow equations (11) to (14) of Super Compact RFIC Inductors in
0.18 um CMOS with Copper Interconnects, section II.D.

## 4 Make targets

The table below lists the targets. The records and the datasheet are written to
doc/ and stay outside CI.

| Target | Runs | Writes |
|---|---|---|
| venv | python3 -m venv, pip install -r requirements.txt | .venv |
| gds | layout/lna_core.py in KLayout | build/gds/lna_core.gds |
| typ | signoff sim of sparams and noise at tt, then nookcoil.post table | build/signoff |
| pytest | pytest on tests/ | |
| signoff | signoff run on each configuration in signoff/ | build/signoff |
| test | pytest, gds and signoff | |
| layout | gds, then signoff run on lna_core.toml and lna.toml | build/signoff |
| plot | doc/plot_layout.py on the GDS | doc/layout.png |
| model | signoff sim of the model and model_tone benches at the four corners | build/signoff |
| corners | every bench of lna.toml at the four corners on the extracted core, with the 16-seed mismatch runs, RUNS (4) runs side by side | doc/corners.rst |
| crossings | every bench of crossings/lna_crossings.toml once at each crossing corner on the extracted core | doc/crossings.rst |
| iip3 | model_tone and the model's long two-tone, then the tone, sweep and twotone benches at the four corners | doc/iip3.rst, doc/linearity.csv |
| budget | the noise bench at the four corners | doc/budget.rst, doc/budget.csv |
| integration | the package bench under each bond wire, ground return and pad condition at the four corners | doc/integration.rst, doc/integration.csv |
| datasheet | no simulation, reads build/signoff/lna, build/signoff/lna_core and the records in doc/ | doc/datasheet.rst, its curves, build/datasheet/*.s2p, the results table above |
| clean | rm -rf build | |

make datasheet follows `make layout`. It builds every table and curve before it
writes any file, so a run or record that it cannot read leaves the old pages in
place. `python3 -m nookcoil.records --help` and `python3 -m nookcoil.integration
--help` give the options of the two records.
