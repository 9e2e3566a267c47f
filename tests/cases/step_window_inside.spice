* A final error of 9.9 mV, just inside the window
.include step_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM step_model gain=10 tau=50m through=99m
XNETS XP XN YP YN V2P V2N VCM step_nets
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
