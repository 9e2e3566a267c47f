* Ideal array with nothing on YP, which must leave the YP difference failing
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C4P XP V2N 100f
C3N XN INN 1600f
C4N XN V2P 100f
C2N YN V2N 1250f
C1N YN OUTN 100f
.ends nap_caparray
