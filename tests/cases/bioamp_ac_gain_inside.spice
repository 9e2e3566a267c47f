* Gain at 1 kHz just over 20 dB
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model c3=80.94f
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
