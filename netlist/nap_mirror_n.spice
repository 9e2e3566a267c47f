* nap_mirror_n, typed out by netlist/mirror.tcl (do not edit)
* Cascode mirror, 2 input and 2 output units of 4/4 um, bodies on S.
* The dummy units have every terminal on S and are not listed.
.subckt nap_mirror_n IN OUT BIAS S
XM1_1 X1_1 IN S S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM3_1 IN BIAS X1_1 S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM1_2 X1_2 IN S S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM3_2 IN BIAS X1_2 S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM2_1 X2 IN S S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM4_1 OUT BIAS X2 S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM2_2 X2 IN S S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM4_2 OUT BIAS X2 S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends nap_mirror_n
