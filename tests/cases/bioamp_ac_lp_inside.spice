* Low-pass corner just inside the sweep (3.3 dB down at 1 MHz)
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model gm1=2.816m gm2=100m
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
