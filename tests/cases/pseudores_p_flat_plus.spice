* Pseudo-resistors with the P element flat above 0.2 V from A to B, so that it
* passes no in-phase current at +0.25 V and +0.5 V
* P: 1 Tohm up to 0.2 V (0.2 pA beyond); N: 2 Tohm
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
BXP AP BP i = 1e-12 * min(v(AP,BP), 0.2)
RN AN BN 2e12
.ends nap_pseudores
