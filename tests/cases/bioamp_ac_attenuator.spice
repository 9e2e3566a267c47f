* Flat attenuator: 16 pF across each pseudo-resistor
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model creq=16p
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
