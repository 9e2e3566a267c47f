* Pseudo-resistors whose two signs differ, weakest end on N at -1 V
* Each element is a linear resistor, and a B-source adds current only beyond
* 0.5 V on its strong side. Hand values (pA at 1 V):
* P: 8 Tohm, +1 V 0.125, -1 V 0.125 + 0.75 x 0.5 = 0.5
* N: 12.5 Tohm, -1 V 0.08, +1 V 0.08 + 0.84 x 0.5 = 0.5
* i_1v_min_pa = 0.08, r_tohm = 8
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 8e12
BXP AP BP i = -0.75e-12 * uramp(v(BP, AP) - 0.5)
RN AN BN 12.5e12
BXN AN BN i = 0.84e-12 * uramp(v(AN, BN) - 0.5)
.ends nap_pseudores
