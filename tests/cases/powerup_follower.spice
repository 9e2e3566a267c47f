* Both outputs follow VCM within 2 uV
.include powerup_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOUTP VCM OUTP VSS powerup_model tau=1n
XOUTN VCM OUTN VSS powerup_model tau=1n
RIBIAS IBIAS VSS 1meg
.ends nap_bioamp
