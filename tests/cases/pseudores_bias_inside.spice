* Ideal pseudo-resistors whose bias is just over the bench's 1 pA limit
* Each element draws 0.505 pA from VDD, 1.01 pA in all.
* P: 1 Tohm with 0.3 fF, N: 2 Tohm with 0.2 fF
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 0.505p
IBIASN VDD VSS 0.505p
RP AP BP 1e12
CP AP BP 0.3f
RN AN BN 2e12
CN AN BN 0.2f
.ends nap_pseudores
