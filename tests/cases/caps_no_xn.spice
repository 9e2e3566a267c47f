* Ideal array with nothing on XN, which must leave the XN difference failing
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C4P XP V2N 100f
C2P YP V2P 1250f
C1P YP OUTP 100f
C2N YN V2N 1250f
C1N YN OUTN 100f
CPP OUTP XP 0.1f
.ends nap_caparray
