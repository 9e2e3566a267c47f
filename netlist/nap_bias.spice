* nap_bias: the bias network of A1 and A2, from the 100 nA reference IBIAS
* IBIAS is sourced into the pin from VDD outside the block. The PMOS gate PG is
* the one reference that every tail and every sink of A1 and A2 is copied from,
* so that each folded branch is a ratio of unit counts.
.subckt nap_bias IBIAS BN1 BN2 PG BT CN CP NG VDD VSS

* NMOS reference: stacked diodes give the mirror gate NG and the cascode gate IBIAS
* The stack starts from IBIAS alone, so no branch waits for the PMOS side.
XNR1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XNR3 IBIAS IBIAS NG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* PMOS cascode gate BT, a long diode
XNO1 NX1 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XNC1 BT IBIAS NX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XDBT BT BT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20

* Shared PMOS reference, one unit as a diode through its cascode
XNO2 NX2 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XNC2 PG IBIAS NX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XPR1 PX1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XPR3 PG BT PX1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* NMOS cascode gate CN, a long diode on a unit diode
XPO3 PX3 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XPC3 CN BT PX3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XDCN1 CN CN CNM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XDCN2 CNM CNM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* PMOS cascode gate CP, two unit diodes
* The upper diode sits in its own well, so that CP stays high enough for the
* replica cascodes at ss, 0 C. Its sink needs no cascode.
XNO4 CP NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16
XDCP1 CPM CPM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XDCP2 CP CP CPM CPM sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* A1 sink gate: two PMOS units into two sink units on a resistor 4.5 times as long
* as the sinks' (two of A1's nine units a side)
* Each sink unit of A1 carries one PMOS unit's current, so the sinks copy PG
* through two ratios of several units each, like A1's fourteen-unit tail.
XPO5_1 PX5 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XPO5_2 PX5 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XPC5_1 BN1 BT PX5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XPC5_2 BN1 BT PX5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XRC5_1 BN1 CN BNF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XRC5_2 BN1 CN BNF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XRS5_1 BNF1 BN1 BNR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XRS5_2 BNF1 BN1 BNR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XRR5 BNR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=400

* Clamp of the resistor node to VDD, off in operation
* Its source junction conducts only above VDD. The PDK's xhigh_po model has a
* second DC solution with kilovolts on a resistor node, which the solver
* reached from a fresh start in some corners and samples; the clamp removes it.
XKB VDD VDD BNR VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1

* A2 sink gate: one PMOS unit into two sink units as a plain diode
* A cascode would have to sit above its own gate here, so there is none.
XPO8 PX8 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XPC8 BN2 BT PX8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XRS8_1 BN2 BN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16
XRS8_2 BN2 BN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16

.ends nap_bias
