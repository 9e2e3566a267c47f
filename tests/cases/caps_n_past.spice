* Ideal array: N side worse, both ratio errors just past 2 %
* C3P/C4P = 16 * 0.990, C3N/C4N = 16 * 1.021
* C2P/C1P = 12.5 * 1.004, C2N/C1N = 12.5 * 0.979
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1584f
C4P XP V2N 100f
C3N XN INN 1633.6f
C4N XN V2P 100f
C2P YP V2P 1255f
C1P YP OUTP 100f
C2N YN V2N 1223.75f
C1N YN OUTN 100f
.ends nap_caparray
