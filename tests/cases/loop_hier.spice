* The behavioural loop of loop_negative.spice drawn as a hierarchy
* C2 is five 250 fF units inside a subcircuit of the capacitor array.

* A1 with its common-mode feedback
.subckt bl_ota1 INP INN OUTP OUTN VCM VSS
G1P VCM N1P INP INN 5u
G1N VCM N1N INN INP 5u
R1P N1P VCM 1e9
R1N N1N VCM 1e9
C1AP N1P VSS 3p
C1AN N1N VSS 3p
GOP OUTP VCM N1P VCM 0.1u
GON OUTN VCM N1N VCM 0.1u
ROP OUTP VCM 2e7
RON OUTN VCM 2e7
COP OUTP VSS 0.15p
CON OUTN VSS 0.15p
GCM1PP VCM N1P OUTP VCM 0.015u
GCM1PN VCM N1P OUTN VCM 0.015u
GCM1NP VCM N1N OUTP VCM 0.015u
GCM1NN VCM N1N OUTN VCM 0.015u
.ends bl_ota1

* A2 with its common-mode feedback, second pole and output buffers
.subckt bl_ota2 INP INN OUTP OUTN VCM VSS
G2P N2P VCM INP INN 1u
G2N N2N VCM INN INP 1u
R2P N2P VCM 1e10
R2N N2N VCM 1e10
C2AP N2P VSS 0.3p
C2AN N2N VSS 0.3p
GCM2PP N2P VCM OUTP VCM 0.5u
GCM2PN N2P VCM OUTN VCM 0.5u
GCM2NP N2N VCM OUTP VCM 0.5u
GCM2NN N2N VCM OUTN VCM 0.5u
R2BP N2P M2P 1meg
R2BN N2N M2N 1meg
C2BP M2P VSS 0.05p
C2BN M2N VSS 0.05p
E2P O2P VSS M2P VSS 1
E2N O2N VSS M2N VSS 1
RO2P O2P OUTP 100k
RO2N O2N OUTN 100k
.ends bl_ota2

* Five units of C2
.subckt bl_c2 TOP BOTTOM
C1 TOP BOTTOM 250f
C2 TOP BOTTOM 250f
C3 TOP BOTTOM 250f
C4 TOP BOTTOM 250f
C5 TOP BOTTOM 250f
.ends bl_c2

* Capacitor array, C3 from the INN pin to XP and C4 crossed
.subckt bl_caps XP XN YP YN INP INN OUTP OUTN V2P V2N
C3P XP INP 1.6p
C3N XN INN 1.6p
C1P YP OUTP 100f
C1N YN OUTN 100f
XC2P YP V2P bl_c2
XC2N YN V2N bl_c2
C4P XN V2P 100f
C4N XP V2N 100f
.ends bl_caps

* Two resistors, for Req and for A2's DC path
.subckt bl_req AP BP AN BN
R1 AP BP 1e12
R2 AN BN 1e12
.ends bl_req

.subckt bl_rc2 AP BP AN BN
R1 AP BP 1e13
R2 AN BN 1e13
.ends bl_rc2

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
RIBIAS IBIAS VSS 1meg
XA1 XP XN OUTP OUTN VCM VSS bl_ota1
XA2 YP YN V2P V2N VCM VSS bl_ota2
XCAP XP XN YP YN INN INP OUTP OUTN V2P V2N bl_caps
XREQ OUTP XP OUTN XN bl_req
XRC2 V2P YP V2N YN bl_rc2
.ends nap_bioamp
