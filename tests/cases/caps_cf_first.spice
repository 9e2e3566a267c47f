* Ideal array with output couplings, the largest (0.30 fF) first in the order
* OUTP-XP, OUTP-XN, OUTN-XP, OUTN-XN: 0.30, 0.05, 0.10, 0.20 fF
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C4P XP V2N 100f
C3N XN INN 1600f
C4N XN V2P 100f
C2P YP V2P 1250f
C1P YP OUTP 100f
C2N YN V2N 1250f
C1N YN OUTN 100f
CPP OUTP XP 0.30f
CPN OUTP XN 0.05f
CNP OUTN XP 0.10f
CNN OUTN XN 0.20f
.ends nap_caparray
