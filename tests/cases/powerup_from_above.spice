* OUTN overshoots, so its last exit is from above
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=50m
XOUTN VCM OUTN VSS powerup_model tau=20m weight=2 tau2=200m
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
