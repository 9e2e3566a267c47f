* OUTN lags by 10000 s, which does not settle within the bench
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=100m
XOUTN VCM OUTN VSS powerup_model tau=10k
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
