* Hand case of bench/netcaps.py: the N side reads more, OUTN to XP couples most
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C0 XP VSS 1.0f
C1 XN VSS 2.0f
C2 XP OUTP 0.1f
C3 XN OUTN 0.2f
C4 XP OUTN 0.3f
C5 YP VSS 4f
C6 YN VSS 3.5f
C7 YN OUTN 1f
C8 XN OUTP 0.05f
.ends
