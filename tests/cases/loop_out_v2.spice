* Behavioural loop of loop_negative.spice with each A1 output coupled 20 fF into
* its own A2 output, as the array's extraction couples them. Holding C1 alone
* leaves a loop through C4 and A1 around the break at C2.
* Behavioural fully differential band-pass loop with the nets of nap_bioamp
* A1 and A2 are transconductors with two poles each and common-mode feedback
* through G sources that sense the outputs. A2 drives V2P and V2N through
* 100 kohm, so neither side of its breaks is ideal.
.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
RIBIAS IBIAS VSS 1meg

* Input capacitors, C3 from the INN pin to XP
C3P INN XP 1.6p
C3N INP XN 1.6p

* A1 first stage
G1P VCM N1P XP XN 5u
G1N VCM N1N XN XP 5u
R1P N1P VCM 1e9
R1N N1N VCM 1e9
C1AP N1P VSS 3p
C1AN N1N VSS 3p

* A1 output stage, each summing node inverting to its own output
GOP OUTP VCM N1P VCM 0.1u
GON OUTN VCM N1N VCM 0.1u
ROP OUTP VCM 2e7
RON OUTN VCM 2e7
COP OUTP VSS 0.15p
CON OUTN VSS 0.15p

* A1 common-mode feedback
GCM1PP VCM N1P OUTP VCM 0.015u
GCM1PN VCM N1P OUTN VCM 0.015u
GCM1NP VCM N1N OUTP VCM 0.015u
GCM1NN VCM N1N OUTN VCM 0.015u

* Req
RREQP OUTP XP 1e12
RREQN OUTN XN 1e12

* C1, C2 with its DC path, and C4 crossed
C1P OUTP YP 100f
C1N OUTN YN 100f

* Output to A2-output coupling
CPVP OUTP V2P 20f
CPVN OUTN V2N 20f
C2P V2P YP 1.25p
C2N V2N YN 1.25p
RC2P V2P YP 1e13
RC2N V2N YN 1e13
C4P V2P XN 100f
C4N V2N XP 100f

* A2, each summing node inverting to its own output
G2P N2P VCM YP YN 1u
G2N N2N VCM YN YP 1u
R2P N2P VCM 1e10
R2N N2N VCM 1e10
C2AP N2P VSS 0.3p
C2AN N2N VSS 0.3p

* A2 common-mode feedback
GCM2PP N2P VCM V2P VCM 0.5u
GCM2PN N2P VCM V2N VCM 0.5u
GCM2NP N2N VCM V2P VCM 0.5u
GCM2NN N2N VCM V2N VCM 0.5u

* A2 second pole and output buffers
R2BP N2P M2P 1meg
R2BN N2N M2N 1meg
C2BP M2P VSS 0.05p
C2BN M2N VSS 0.05p
E2P O2P VSS M2P VSS 1
E2N O2N VSS M2N VSS 1
RO2P O2P V2P 100k
RO2N O2N V2N 100k
.ends nap_bioamp
