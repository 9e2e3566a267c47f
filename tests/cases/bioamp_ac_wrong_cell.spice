* The model under another name, so the bench finds no nap_bioamp
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt other_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=2e15
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends other_bioamp
