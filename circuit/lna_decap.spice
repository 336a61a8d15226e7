* ----------------------------------------------------------------------------
* lna_decap.spice  damped supply decoupling of the core
* ----------------------------------------------------------------------------
.subckt lna_decap vdd vss

* twelve units of 1.7 pF behind 12 ohm
* 20 pF puts the bond wire's resonance near 1.1 GHz, well under the band, and the
* 1 ohm that the units' resistors make together damps it to a Q near 5
* rppd 16.5 um wide, 0.5 um long: 7.9 ohm of body and 2.1 ohm at each head
Xc1  vdd d1  cap_cmim w=33.3u l=33.3u
Xr1  d1  vss vss rppd w=16.5u l=0.5u
Xc2  vdd d2  cap_cmim w=33.3u l=33.3u
Xr2  d2  vss vss rppd w=16.5u l=0.5u
Xc3  vdd d3  cap_cmim w=33.3u l=33.3u
Xr3  d3  vss vss rppd w=16.5u l=0.5u
Xc4  vdd d4  cap_cmim w=33.3u l=33.3u
Xr4  d4  vss vss rppd w=16.5u l=0.5u
Xc5  vdd d5  cap_cmim w=33.3u l=33.3u
Xr5  d5  vss vss rppd w=16.5u l=0.5u
Xc6  vdd d6  cap_cmim w=33.3u l=33.3u
Xr6  d6  vss vss rppd w=16.5u l=0.5u
Xc7  vdd d7  cap_cmim w=33.3u l=33.3u
Xr7  d7  vss vss rppd w=16.5u l=0.5u
Xc8  vdd d8  cap_cmim w=33.3u l=33.3u
Xr8  d8  vss vss rppd w=16.5u l=0.5u
Xc9  vdd d9  cap_cmim w=33.3u l=33.3u
Xr9  d9  vss vss rppd w=16.5u l=0.5u
Xc10 vdd d10 cap_cmim w=33.3u l=33.3u
Xr10 d10 vss vss rppd w=16.5u l=0.5u
Xc11 vdd d11 cap_cmim w=33.3u l=33.3u
Xr11 d11 vss vss rppd w=16.5u l=0.5u
Xc12 vdd d12 cap_cmim w=33.3u l=33.3u
Xr12 d12 vss vss rppd w=16.5u l=0.5u
.ends lna_decap
