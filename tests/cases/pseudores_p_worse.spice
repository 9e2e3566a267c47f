* Ideal pseudo-resistors: P is the worse element on both figures
* P: 1 Tohm with 0.3 fF, N: 2 Tohm with 0.2 fF
.subckt nap_pseudores AP BP AN BN VSS
RP AP BP 1e12
CP AP BP 0.3f
RN AN BN 2e12
CN AN BN 0.2f
.ends nap_pseudores
