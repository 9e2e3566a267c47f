* Ideal array: XN 0.4 fF heavier than XP, YP 0.2 fF heavier than YN
* Totals: XP 1600 + 100 + 20 + 12 = 1732.0 fF, XN 1600 + 100 + 20.4 + 12 = 1732.4 fF
*         YP 1250 + 100 + 15.2 = 1365.2 fF, YN 1250 + 100 + 15 = 1365.0 fF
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
CXPS XP VSS 20f
CXNS XN VSS 20.4f
CYPS YP VSS 15.2f
CYNS YN VSS 15f
.ends nap_caparray
