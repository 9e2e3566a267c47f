* The block cut off in the middle of its subcircuit
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=
