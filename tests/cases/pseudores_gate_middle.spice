* Pseudo-resistors of the earlier element, gates and drains on the middle node,
* 0.42/1.2 um, junction areas as nap_pseudores draws them
.include pseudores_bias.spice

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
IBIASP VDD VSS 20p
IBIASN VDD VSS 20p
XP1 MP MP AP AP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MP MP BP BP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 MN MN AN AN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 MN MN BN BN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nap_pseudores
