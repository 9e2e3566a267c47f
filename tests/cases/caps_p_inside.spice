* Ideal array: P side worse, both ratio errors just inside 2 %
* C3P/C4P = 16 * 1.019, C3N/C4N = 16 * 1.010
* C2P/C1P = 12.5 * 0.9805, C2N/C1N = 12.5 * 1.005
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1630.4f
C4P XP V2N 100f
C3N XN INN 1616f
C4N XN V2P 100f
C2P YP V2P 1225.625f
C1P YP OUTP 100f
C2N YN V2N 1256.25f
C1N YN OUTN 100f
.ends nap_caparray
