* nap_mirror, typed out by netlist/mirror.tcl (do not edit)
* Cascode mirror, 1 input and 12 output units of 4/4 um, bodies on S.
* The dummy units have every terminal on S and are not listed.
.subckt nap_mirror IN OUT BIAS S VSS
XM1_1 X1_1 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM3_1 IN BIAS X1_1 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_1 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_1 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_2 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_2 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_3 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_3 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_4 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_4 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_5 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_5 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_6 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_6 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_7 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_7 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_8 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_8 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_9 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_9 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_10 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_10 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_11 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_11 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2_12 X2 IN S S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4_12 OUT BIAS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends nap_mirror
