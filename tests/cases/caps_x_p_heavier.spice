* Ideal array: XP 0.6 fF heavier than XN, YN 0.3 fF heavier than YP
* Totals: XP 1600 + 100 + 20.6 + 12 = 1732.6 fF, XN 1600 + 100 + 20 + 12 = 1732.0 fF
*         YP 1250 + 100 + 15 = 1365.0 fF, YN 1250 + 100 + 15.3 = 1365.3 fF
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
C4P XP V2N 100f
C3N XN INN 1600f
C4N XN V2P 100f
C2P YP V2P 1250f
C1P YP OUTP 100f
C2N YN V2N 1250f
C1N YN OUTN 100f
CXX XP XN 12f
CXPS XP VSS 20.6f
CXNS XN VSS 20f
CYPS YP VSS 15f
CYNS YN VSS 15.3f
.ends nap_caparray
