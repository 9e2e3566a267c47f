* Band-pass fixture whose Req and its capacitance are the pseudo-resistor copy's
* (2000 Tohm with 0.4 fF)
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=2e15 creq=0.4f
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
