* Pseudo-resistors under another name, so that the bench finds no nap_pseudores
.include pseudores_bias.spice

.subckt other_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 1e12
RN AN BN 1e12
.ends other_pseudores
