* One section of 100 ms, with 40 mV between the outputs before the step
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=10 tau=100m offset=40m
XNETS XP XN YP YN V2P V2N VCM step_nets
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
