* OUTP ends 10.1 mV under VCM, just past the window
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=50m offset=-10.1m
XOUTN VCM OUTN VSS powerup_model tau=50m
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
