* nap_pseudores: two pseudo-resistors, each two diode-connected pfet_g5v0d10v5 in series
* Gates and drains on the middle node, each source and n-well on its outer terminal.
.subckt nap_pseudores AP BP AN BN VSS
XP1 MP MP AP AP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XP2 MP MP BP BP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XN1 MN MN AN AN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XN2 MN MN BN BN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
.ends nap_pseudores
