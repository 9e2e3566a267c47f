* A fast negative section and a slow positive one, so the last exit is from above
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=-20 tau=20m gain2=3 tau2=200m
XNETS XP XN YP YN V2P V2N VCM step_nets
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
