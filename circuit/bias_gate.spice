* ----------------------------------------------------------------------------
* bias_gate.spice  replica gate bias of the input device
* ----------------------------------------------------------------------------
.subckt bias_gate iin gate vcas en vdd vss

* replica stack
* MC and MB are 1:8 of M2 and M1, so node x sits at M1's drain voltage. Each is one
* unit of four 6 um fingers, drawn as M1's and M2's units are and placed in the middle
* column between them, so that stress and well proximity fall alike on both sides.
XMC iin vcas x vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMB x gb vss vss sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u

* level-shifted diode
* MS passes about a seventeenth of iin to the diode MT with its gate at x, which holds iin
* one Vsg above x and keeps MC in saturation at every corner. A plain diode at iin would
* leave MC in triode and MB at its own Vgs.
XMS gb x iin iin sg13_lv_pmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 1:16 of MB by width, so its own mismatch moves MB's share by a seventeenth
XMT gb gb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u

* kicker
* Without MK, MS conducts only subthreshold current while MB is off, and at ss_cold that
* state lasted over 1 ms. MK feeds iin to gb while the filtered gate lags and falls to
* near threshold once it is up. Its current joins MT's share, so MB's does not move.
XMK gb filt iin vdd sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter and isolation resistor
* 5 kohm and 3 pF give 15 ns, and R_iso of 12 kohm gives 54 ns with Cin and M1
XRF gb filt vss rppd w=1u l=19u
XCF filt vss cap_cmim w=45u l=45u
XRI filt gate vss rppd w=1u l=46u

* cascode gate
* MV1 ties vcas to vdd while en is high and MV2 grounds it while en is low
XMV1 vcas enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMV2 vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.5 pF holds vcas at AC ground, 26 ohm at 2.44 GHz
XCV vcas vss cap_cmim w=41u l=41u

* enable
* minimum inverter, it drives only switch gates
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls the filter node, and through RF and RI the diode and the RF gate, to vss
XMD filt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_gate
