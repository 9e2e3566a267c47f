* High-pass corner just below the sweep (2.7 dB down at 1 uHz)
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=1.364e19
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
