* OUTN lags, so its last exit is from below, and OUTP overshoots faster
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=20m weight=2 tau2=100m
XOUTN VCM OUTN VSS powerup_model tau=200m
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
