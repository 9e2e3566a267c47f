* nap_pseudores: two pseudo-resistors, each two diode-connected pfet_g5v0d10v5 in series
* Gates and drains on the middle node, each source and n-well on its outer terminal.
* The drawn junction areas are given, because the element conducts through its
* junctions: without them it reads 7 Tohm at tt, 27 C instead of 675 Tohm.
.subckt nap_pseudores AP BP AN BN VSS
XP1 MP MP AP AP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MP MP BP BP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 MN MN AN AN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 MN MN BN BN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nap_pseudores
