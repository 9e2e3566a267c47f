* A1 with its nets split as the resistance extraction names the pieces
* The devices and currents are those of branch_pieces.spice, and x9 is named
* with its source on OUTP, as the extraction may name a symmetric device.
.subckt nap_ota1 INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS
X7 OUTP__label3xt1 CN__label8xt1 f2__a_n7540_35174t22 VSS__label12xt11 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=4
X9 f2__a_n7540_35174t19 CN__label8xt2 OUTP__label3xt3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4
+ as=1 ps=4 w=2 l=4
X12 OUTN__label4xt1 CN F1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=4
X3 OUTN__label4xt2 BN__label7xt5 r1__a_n7914_14782t4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=8
X4 OUTP__label3xt2 CP L2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=4
.ends nap_ota1
