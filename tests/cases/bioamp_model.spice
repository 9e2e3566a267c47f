* Ideal model of nap_bioamp for the block benches
* A1 and A2 are transconductors into a resistor and a capacitor to VCM, so each
* has a DC gain gm r and one pole. The capacitors and Req are ideal.
.subckt bioamp_model INP INN OUTP OUTN VCM IBIAS VDD VSS
+ params: gm1=20u r1=1e10 c1l=1.15p gm2=5u r2=1e10 c2l=0.2p
+ c1=100f c2=1.25p c3=1.6p c4=100f req=1e13 creq=0 crossed=1 idd=2.5u cxp=0
* A1, each summing node inverting to its own output
GA1P OUTP VCM XP XN {gm1/2}
GA1N OUTN VCM XN XP {gm1/2}
RA1P OUTP VCM {r1}
RA1N OUTN VCM {r1}
CA1P OUTP VCM {c1l}
CA1N OUTN VCM {c1l}
* A2, each summing node inverting to its own output
GA2P V2P VCM YP YN {gm2/2}
GA2N V2N VCM YN YP {gm2/2}
RA2P V2P VCM {r2}
RA2N V2N VCM {r2}
CA2P V2P VCM {c2l}
CA2N V2N VCM {c2l}
* Capacitors, C3 from the array's INP terminal (the block's INN pin) to XP
C3P XP INN {c3}
C3N XN INP {c3}
C1P YP OUTP {c1}
C1N YN OUTN {c1}
C2P YP V2P {c2}
C2N YN V2N {c2}
* C4 crossed (V2N to XP) unless crossed = 0
C4P XP V2C {c4}
C4N XN V2D {c4}
EV2C V2C V2CM V2N VCM {crossed}
EV2CM V2CM VCM V2P VCM {1 - crossed}
EV2D V2D V2DM V2P VCM {crossed}
EV2DM V2DM VCM V2N VCM {1 - crossed}
* Extra capacitance on XP for the common-mode cases
CXP XP VSS {cxp + 1e-21}
* Req from each output to its summing node, with an optional capacitance across
RREQP OUTP XP {req}
RREQN OUTN XN {req}
CREQP OUTP XP {creq + 1e-21}
CREQN OUTN XN {creq + 1e-21}
* DC paths of A2's summing nodes, far below every corner
RYP YP V2P 1e16
RYN YN V2N 1e16
* Supply current and the IBIAS pin
IDD VDD VSS {idd}
RIB IBIAS VSS 1e6
.ends bioamp_model

* Stand-ins for the ac bench's pseudo-resistor copy, its bias and a MIM unit
* Both elements of the copy are 2000 Tohm, with 0.4 fF across P and 0.6 fF
* across N, so the bench's mean of the pair is 0.5 fF. The unit is 50 fF
* whatever its size. A case opens the
* P element by setting copy_open = 1 after this include, because ngspice keeps
* the last value given to a parameter.
.include pseudores_bias.spice
.param copy_open = 0

.subckt nap_pseudores AP BP AN BN RP RN VDD VSS
.if (copy_open == 0)
RP AP BP 2e15
.endif
CP AP BP 0.4f
RN AN BN 2e15
CN AN BN 0.6f
.ends nap_pseudores

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 params: w=1 l=1
C1 c0 c1 50f
.ends sky130_fd_pr__cap_mim_m3_1
