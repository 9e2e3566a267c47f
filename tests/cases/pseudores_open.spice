* Pseudo-resistors with the N element left open, which must not read as a pass
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 1e12
CP AP BP 0.3f
.ends nap_pseudores
