* ----------------------------------------------------------------------------
* lna_step.spice  cascode-gate drivers and dump supply of the gain step
* ----------------------------------------------------------------------------
.subckt lna_step main_on dump_on en vdd vss main_g dump_g vdump

* enable
* minimum inverter, it drives only switch gates
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver rail
* Fed from vdd through its own switch, so that charging a cascode gate never draws
* on vcas, whose 2.5 pF also holds the replica's cascode. MR refills 2 pF in about
* a nanosecond, faster than a driver's 1 um pmos draws on it.
XMR rail enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCR rail vss cap_cmim w=37u l=37u

* main_g driver
* first stage on vdd, second on the rail, so that main_g follows main_on
XMA1 main_b main_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 main_b main_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um devices against XCA's 3 pF keep the edges slow, so that the change
* does not ring the drain tank
XMA3 main_g main_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 main_g main_b rail vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3 pF, 21 ohm at 2.44 GHz, holds the on cascode gate at AC ground. At 33 um the
* gate was still short of one, worth about 0.17 dB of S21.
XCA main_g vss cap_cmim w=45u l=45u
* holds main_g at vss while en is low, whatever main_on does
XMA5 main_g enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump_g driver
* the same as main_g's
XMB1 dump_b dump_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 dump_b dump_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 dump_g dump_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB4 dump_g dump_b rail vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB dump_g vss cap_cmim w=33u l=33u
XMB5 dump_g enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump supply
* At -10 dBm in low gain the feed carries up to about 5.4 mA (ss_hot). 58 ohm at
* typical, under 70 ohm at wcs, drops under 0.4 V there and leaves vdump above
* mid plus MD's saturation voltage.
XRV vdd vdump vss rppd w=12u l=2.4u
* 10 pF, 6.5 ohm at 2.44 GHz, closes the dumped current beside MD, so about a
* tenth of it reaches vdd through the feed
XCV1 vdump vss cap_cmim w=58u l=58u
XCV2 vdump vss cap_cmim w=58u l=58u
.ends lna_step
