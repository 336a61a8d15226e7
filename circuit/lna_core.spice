* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the amplifier, coils excluded
* ----------------------------------------------------------------------------
.include lna_input.spice
.include bias_ref.spice
.include bias_gate.spice
.include lna_load.spice
.include lna_match.spice

.subckt lna_core rf_in lg_in gate source drain rf_out en vdd vss

* input DC block
* 4 pF keeps Cin's share of the input resonance small and R_iso (Cin + Cgs) near 54 ns
Xcin rf_in lg_in cap_cmim w=52u l=52u

* signal path
Xinput gate source drain vcas vss lna_input
Xload  drain vdd vss lna_load
Xmatch drain rf_out vss lna_match

* bias
Xref  iref en vdd vss bias_ref
Xbias iref gate vcas en vdd vss bias_gate
.ends lna_core
