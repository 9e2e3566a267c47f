* Pseudo-resistors weak enough that the well leakage sets tens of millivolts
* across them, P curved over that range and N linear
* P: i = 5e-4 v + 0.0433 v^3 (pA, v in V from A to B); N: 1000 Tohm
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
BXP AP BP i = 1e-12 * (5e-4 * v(AP,BP) + 0.0433 * v(AP,BP) * v(AP,BP) * v(AP,BP))
RN AN BN 1000e12
.ends nap_pseudores
