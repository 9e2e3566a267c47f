* nap_ota1: A1, fully differential folded cascode with a PMOS input pair
* PG and BT bias the tail, and NG is the NMOS mirror gate of nap_bias.
.subckt nap_ota1 INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS

* Tail, fourteen PMOS units on the shared reference
XT1_1 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_2 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_3 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_4 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_5 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_6 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_7 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_8 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_9 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_10 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_11 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_12 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_13 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT1_14 TX PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XT3_1 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_2 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_3 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_4 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_5 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_6 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_7 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_8 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_9 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_10 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_11 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_12 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_13 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XT3_14 S BT TX VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* Input pair
XPAIR INP INN F1 F2 S VDD VSS nap_pair

* Folding sinks, nine 1/8 um units a side on one degeneration resistor
XS1_1 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_2 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_3 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_4 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_5 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_6 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_7 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_8 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS1_9 F1 BN R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_1 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_2 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_3 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_4 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_5 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_6 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_7 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_8 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XS2_9 F2 BN R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XR1 R1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=88.89
XR2 R2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=88.89

* Clamps of the resistor nodes to VDD, off in operation, as in nap_bias
XK1 VDD VDD R1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XK2 VDD VDD R2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1

* NMOS cascodes; INP folds to OUTN
XC1 OUTN CN F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XC2 OUTP CN F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4

* PMOS cascode loads on a shared source SL
XPC1 OUTN CP L1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPC2 OUTP CP L2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XPL1 L1 IL SL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
XPL2 L2 IL SL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8

* Common-mode feedback: triode devices sense the outputs as the loads' degeneration
XT1 SL OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
XT2 SL OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10

* Replica half load at VCM sets the load gate IL
* It carries one branch current (200 nA), so its single triode device matches
* the two above.
XT3 SR VCM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
XPL3 L3 IL SR VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
XPC3 IL CP L3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4

* Common-mode pairs: each output against VCM, the VCM sides draw the replica current
* The branch current is the difference of the 900 nA sink and the 700 nA from
* the pair, and the triode devices alone let mismatch move the outputs by
* hundreds of mV.
XM1 VDD OUTP TC1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM2 IL VCM TC1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM3 VDD OUTN TC2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XM4 IL VCM TC2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMT1_1 TC1 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XMT1_2 TC1 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XMT2_1 TC2 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XMT2_2 TC2 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
.ends nap_ota1
