* nap_prbias, typed out by netlist/pseudores.tcl (do not edit)
* The NMOS reference's 100 nA feeds a diode of 25 PMOS units, and each stage
* copies one unit into the next diode, down to 10 pA a unit on RP and RN.
.subckt nap_prbias NG IBIAS RP RN VDD VSS
XQ NQ NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XQC RA IBIAS NQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XRA_1 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_2 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_3 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_4 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_5 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_6 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_7 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_8 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_9 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_10 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_11 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_12 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_13 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_14 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_15 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_16 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_17 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_18 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_19 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_20 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_21 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_22 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_23 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_24 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRA_25 RA RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRAO_1 RB RA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRB_1 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_2 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_3 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_4 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_5 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_6 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_7 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_8 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_9 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_10 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_11 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_12 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_13 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_14 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_15 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_16 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_17 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_18 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_19 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRB_20 RB RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRBO_1 RP RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRP_1 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_2 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_3 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_4 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_5 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_6 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_7 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_8 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_9 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_10 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_11 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_12 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_13 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_14 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_15 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_16 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_17 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_18 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_19 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRP_20 RP RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRPO_1 RN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRPO_2 RN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRPO_3 RN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRPO_4 RN RP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
XRN_1 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRN_2 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRN_3 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XRN_4 RN RN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
.ends nap_prbias
