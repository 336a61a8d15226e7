* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the amplifier, coils excluded
* ----------------------------------------------------------------------------
.include lna_input.spice
.include bias_ref.spice
.include bias_gate.spice
.include lna_load.spice
.include lna_match.spice
.include lna_decap.spice
.include lna_step.spice
.include lna_relief.spice

.subckt lna_core rf_in lg_in gate source drain rf_out en main_on dump_on vdd vss

* input DC block
* 2.6 pF in series with Cgs puts the input loop at 2.44 GHz with the gate strip's load,
* and R_iso (Cin + Cgs) stays near 40 ns
Xcin rf_in lg_in cap_cmim w=42u l=42u

* signal path
Xinput gate source drain main_g dump_g vcas vdump vss lna_input
Xload  drain dump_g vdd vss lna_load
Xmatch drain rf_out vss lna_match

* gain step
Xstep main_on dump_on en vdd vss main_g dump_g vdump lna_step
Xrelief rf_in dump_g vss lna_relief

* bias
Xref  iref en vdd vss bias_ref
Xbias iref gate vcas en vdd vss bias_gate

* supply decoupling
Xdecap vdd vss lna_decap
.ends lna_core
