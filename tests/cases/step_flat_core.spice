* ----------------------------------------------------------------------------
* step_flat_core.spice  flat core in the manner of an extraction, nets unnamed
* ----------------------------------------------------------------------------
* a_120_40# is the cascode gate, a_7_7# the switched units' gate and a_9_9#
* the dump group's gate.
.subckt lna_core rf_in lg_in gate source drain rf_out en main_on dump_on vdd vss
XM1A a_50_50# gate source vss sg13_lv_nmos w=24u l=0.13u ng=4
XM2K drain a_120_40# a_50_50# vss sg13_lv_nmos w=24u l=0.13u ng=4
XM2MA drain a_7_7# a_50_50# vss sg13_lv_nmos w=24u l=0.13u ng=4
XM2MB a_50_50# a_7_7# drain vss sg13_lv_nmos w=24u l=0.13u ng=4
XMDA a_80_80# a_9_9# a_50_50# vss sg13_lv_nmos w=24u l=0.13u ng=4
XMC iin a_120_40# x vss sg13_lv_nmos w=24u l=0.13u ng=4
XMV1 a_120_40# enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMA3 a_7_7# main_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA4 a_7_7# main_b rail vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCV a_120_40# vss cap_cmim w=41u l=41u
C1 a_120_40# vss 1.5f
.ends lna_core
