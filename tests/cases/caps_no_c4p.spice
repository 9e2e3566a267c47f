* Ideal array with C4P left out, which must read as a failing error
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C3N XN INN 1600f
C4N XN V2P 100f
C2P YP V2P 1250f
C1P YP OUTP 100f
C2N YN V2N 1250f
C1N YN OUTN 100f
.ends nap_caparray
