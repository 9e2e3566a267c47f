* OUTP lags by 100 ms and OUTN by 150 ms
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=100m
XOUTN VCM OUTN VSS powerup_model tau=150m
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
