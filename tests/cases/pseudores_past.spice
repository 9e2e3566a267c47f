* Ideal pseudo-resistors just past every limit
* 0.19 Tohm and 0.51 fF on P; 11 Tohm (0.091 pA at 1 V) on N
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 0.19e12
CP AP BP 0.51f
RN AN BN 11e12
CN AN BN 0.1f
.ends nap_pseudores
