* One section of 10000 s, which does not settle within the bench
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=10 tau=10k
XNETS XP XN YP YN V2P V2N VCM step_nets
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
