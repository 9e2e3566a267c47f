* Ideal pseudo-resistors that draw nothing from VDD, as when their bias is missing
* P: 1 Tohm with 0.3 fF, N: 2 Tohm with 0.2 fF
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
RP AP BP 1e12
CP AP BP 0.3f
RN AN BN 2e12
CN AN BN 0.2f
.ends nap_pseudores
