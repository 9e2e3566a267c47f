* Band-pass fixture with its high-pass corner near 10 mHz
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=2e15 idd=2.5u
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
