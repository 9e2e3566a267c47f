* Ideal pseudo-resistors of 1 Tohm beside a node held at 10 V and one at -1 V,
* outside the rails
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 1e12
CP AP BP 0.3f
RN AN BN 1e12
CN AN BN 0.3f
IHIGH VSS high 10u
RHIGH high VSS 1meg
ILOW low VSS 1u
RLOW low VSS 1meg
.ends nap_pseudores
