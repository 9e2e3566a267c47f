* Ideal pseudo-resistors just inside every limit
* 0.21 Tohm and 0.49 fF on P; 9 Tohm (0.111 pA at 1 V) on N
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 0.21e12
CP AP BP 0.49f
RN AN BN 9e12
CN AN BN 0.1f
.ends nap_pseudores
