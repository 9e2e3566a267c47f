* nap_bioamp: fully differential front end with active DC-offset suppression
* Zhao et al., Section II and Fig. 1. A1's summing nodes are XP and XN, A2's are
* YP and YN, and A2's outputs V2P and V2N return through C4, crossed in
* nap_caparray, so that the loop through A1 and A2 is negative.
.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS

* Bias of both amplifiers
XBIAS IBIAS BN1 BN2 PG BT CN CP NG VDD VSS nap_bias

* A1: XP inverts to OUTP, XN to OUTN
XA1 XN XP OUTP OUTN VCM PG BT BN1 CN CP NG VDD VSS nap_ota1

* A2: YP inverts to V2P, YN to V2N
XA2 YN YP V2P V2N VCM PG BT BN2 CN CP NG VDD VSS nap_ota2

* Capacitor array
* C3 couples the array's INP terminal to XP, so OUTP = -200 x that terminal. The
* block's INN pin drives it, which makes OUTP - OUTN = +200 (INP - INN).
XCAP XP XN YP YN INN INP OUTP OUTN V2P V2N VSS nap_caparray

* Bias of the pseudo-resistors, 10 pA a unit from the NMOS reference
XPRB NG IBIAS RP RN VDD VSS nap_prbias

* Pseudo-resistors from each A1 output to its summing node, and across C2
XREQ OUTP XP OUTN XN RP RN VDD VSS nap_pseudores
XRC2 V2P YP V2N YN RP RN VDD VSS nap_pseudores
.ends nap_bioamp
