* Ideal pseudo-resistors: N is the worse element on both figures
* P: 2 Tohm with 0.2 fF, N: 1 Tohm with 0.3 fF
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 2e12
CP AP BP 0.2f
RN AN BN 1e12
CN AN BN 0.3f
.ends nap_pseudores
