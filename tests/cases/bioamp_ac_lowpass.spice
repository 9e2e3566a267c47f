* A2 fast and C4 eight times the block's, where the low-pass relation applies
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model gm1=100u gm2=1m c1=12.5f c4=800f idd=3.2u
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
