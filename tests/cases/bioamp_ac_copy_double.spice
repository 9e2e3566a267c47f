* Band-pass fixture whose Req is twice the pseudo-resistor copy's, as when gmin
* or a leak does not hold the summing nodes where the element does
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=4e15 creq=0.4f
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
