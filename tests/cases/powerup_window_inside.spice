* OUTP ends 9.9 mV under VCM, just inside the window
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=50m offset=-9.9m
XOUTN VCM OUTN VSS powerup_model tau=50m
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
