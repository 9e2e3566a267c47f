* nap_pair: PMOS input pair, 8 units of 2 fingers of 6.25/4 um for each device
* Dummy units have every terminal on B and are not listed.
.subckt nap_pair G1 G2 D1 D2 S B VSS
XA1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA2 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA3 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA4 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA5 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA6 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA7 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XA8 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB1 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB3 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB4 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB5 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB6 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB7 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
XB8 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=4 nf=2
.ends nap_pair
