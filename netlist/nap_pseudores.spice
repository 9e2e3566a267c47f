* nap_pseudores, typed out by netlist/pseudores.tcl (do not edit)
* Two pseudo-resistors, each two units in series with their gates 32-unit diodes
* below the middle node, so that each unit conducts 1/32^2 of the level
* shift's current at zero bias. Each unit's n-well is on its outer terminal.
.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
XPA MP GP AP AP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB MP GP BP BP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF VSS MP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_1 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_2 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_3 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_4 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_5 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_6 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_7 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_8 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_9 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_10 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_11 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_12 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_13 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_14 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_15 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_16 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_17 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_18 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_19 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_20 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_21 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_22 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_23 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_24 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_25 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_26 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_27 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_28 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_29 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_30 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_31 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD1_32 DP DP SP SP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_1 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_2 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_3 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_4 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_5 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_6 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_7 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_8 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_9 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_10 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_11 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_12 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_13 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_14 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_15 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_16 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_17 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_18 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_19 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_20 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_21 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_22 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_23 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_24 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_25 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_26 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_27 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_28 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_29 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_30 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_31 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPD2_32 GP GP DP DP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XPI_1 SP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XPI_2 SP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XPI_3 SP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XPK GP RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XNA MN GN AN AN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB MN GN BN BN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF VSS MN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_1 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_2 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_3 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_4 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_5 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_6 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_7 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_8 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_9 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_10 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_11 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_12 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_13 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_14 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_15 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_16 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_17 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_18 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_19 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_20 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_21 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_22 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_23 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_24 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_25 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_26 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_27 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_28 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_29 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_30 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_31 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND1_32 DN DN SN SN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_1 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_2 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_3 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_4 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_5 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_6 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_7 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_8 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_9 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_10 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_11 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_12 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_13 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_14 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_15 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_16 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_17 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_18 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_19 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_20 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_21 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_22 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_23 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_24 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_25 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_26 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_27 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_28 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_29 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_30 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_31 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XND2_32 GN GN DN DN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2
XNI_1 SN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XNI_2 SN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XNI_3 SN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XNK GN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
.ends nap_pseudores
