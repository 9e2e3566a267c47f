* nap_caparray, typed out by netlist/caparray.tcl (do not edit)
* Top plates on the summing nets, bottom plates on the driven nets.
* The dummy units have both plates on VSS and are not listed.
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
XC1P_1 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1P_2 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N_1 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1N_2 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_1 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_2 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_3 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_4 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_5 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_6 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_7 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_8 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_9 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_10 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_11 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_12 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_13 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_14 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_15 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_16 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_17 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_18 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_19 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_20 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_21 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_22 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_23 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_24 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2P_25 YP V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_1 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_2 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_3 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_4 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_5 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_6 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_7 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_8 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_9 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_10 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_11 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_12 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_13 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_14 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_15 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_16 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_17 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_18 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_19 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_20 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_21 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_22 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_23 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_24 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2N_25 YN V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_1 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_2 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_3 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_4 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_5 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_6 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_7 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_8 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_9 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_10 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_11 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_12 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_13 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_14 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_15 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_16 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_17 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_18 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_19 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_20 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_21 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_22 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_23 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_24 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_25 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_26 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_27 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_28 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_29 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_30 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_31 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3P_32 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_1 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_2 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_3 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_4 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_5 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_6 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_7 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_8 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_9 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_10 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_11 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_12 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_13 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_14 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_15 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_16 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_17 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_18 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_19 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_20 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_21 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_22 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_23 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_24 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_25 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_26 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_27 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_28 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_29 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_30 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_31 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3N_32 XN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4P_1 XP V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4P_2 XP V2N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4N_1 XN V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4N_2 XN V2P sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends nap_caparray
