* Band-pass fixture whose pseudo-resistor copy has its P element open, with
* only its 0.4 fF left
.include bioamp_model.spice
.include bioamp_ac_parts.spice
.param copy_open = 1

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=2e15 creq=0.4f
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
