* A gain of 0.05, so the step stays inside the window
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=50m tau=100m
XNETS XP XN YP YN V2P V2N VCM step_nets
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
