* ----------------------------------------------------------------------------
* bias_ref.spice  beta-multiplier current reference with start-up
* ----------------------------------------------------------------------------
.subckt bias_ref iout en vdd vss

* pmos mirror
* 10 um fingers at about 13 uA each keep the output device saturated with its
* drain at 0.93 V, which the replica stack needs at ss_cold and 1.08 V
XMP1 vn vp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 vp vp vdd vdd sg13_lv_pmos w=40u l=1u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 35 fingers give about 425 uA at typical, the replica's 400 uA and its level shift
XMP3 iout vp vdd vdd sg13_lv_pmos w=350u l=1u ng=35
+ as=68.0p ad=68.0p ps=373.6u pd=373.6u

* nmos pair and resistor
* MN2 is four times MN1, so the 1:4 density ratio sets I R near half the overdrive.
* The 2 um length quarters the pair's threshold mismatch against 1 um devices.
XMN1 vn vn vss vss sg13_lv_nmos w=10u l=2u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN2 vp vn ns vss sg13_lv_nmos w=40u l=2u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 2.5 kohm sets 51 uA per branch at typical
XR1 ns vss vss rppd w=2u l=18.8u

* start-up
* The long pull-up holds sense high only while vn is low, so the kick lasts until
* current flows. It senses the state rather than an edge, so a slow supply ramp with
* en tied to vdd starts the reference as well.
XMS1 sense enb vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sinks ten times the pull-up once vn reaches its working level
XMS2 sense vn vss vss sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* draws current from vp into vn while sense is high
XMS3 vp sense vn vss sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable
* minimum inverter, it drives only switch gates
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* off switches, sized to hold the mirror gates against leakage only
XMO1 vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2 vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3 sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_ref
