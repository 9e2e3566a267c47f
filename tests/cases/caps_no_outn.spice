* Ideal array with OUTN left open, which must leave the output coupling failing
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C4P XP V2N 100f
C3N XN INN 1600f
C4N XN V2P 100f
C2P YP V2P 1250f
C1P YP OUTP 100f
C2N YN V2N 1250f
CPP OUTP XP 0.1f
.ends nap_caparray
