* The block cut off in the middle of its subcircuit
.include bioamp_model.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=
