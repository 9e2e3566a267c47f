* Ideal pseudo-resistors: N is the worse element on both figures
* P: 2 Tohm with 0.2 fF, N: 1 Tohm with 0.3 fF
.subckt nap_pseudores AP BP AN BN VSS
RP AP BP 2e12
CP AP BP 0.2f
RN AN BN 1e12
CN AN BN 0.3f
.ends nap_pseudores
