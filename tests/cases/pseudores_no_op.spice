* Pseudo-resistors beside a node that has no DC solution: a current fed into it
* can leave only through a capacitor, so no operating point converges
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
RP AP BP 1e12
RN AN BN 1e12
IX VSS stuck 1p
CX stuck VSS 1f
.ends nap_pseudores
