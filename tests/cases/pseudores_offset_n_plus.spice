* Pseudo-resistors whose conductance differs at each sign and voltage, the
* lowest resistance under offset on N with A above B
* Each element passes i = g0 v + k2 v^2 + k3 v^3 (pA, v in V from A to B)
* P: g0 0.8, k2 -0.3, k3 1; N: g0 1, k2 0.4, k3 2
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
BXP AP BP i = 1e-12 * (0.8 * v(AP,BP) - 0.3 * v(AP,BP) * v(AP,BP) + 1 * v(AP,BP) * v(AP,BP) * v(AP,BP))
BXN AN BN i = 1e-12 * (1 * v(AN,BN) + 0.4 * v(AN,BN) * v(AN,BN) + 2 * v(AN,BN) * v(AN,BN) * v(AN,BN))
.ends nap_pseudores
