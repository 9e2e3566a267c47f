* Case of bench/netcaps.py with no capacitance on YN, as for an open or renamed net
C0 XP VSS 1.0f
C1 XN VSS 1.0f
C2 YP VSS 1f
C4 XP OUTP 0.1f
C5 XN OUTN 0.1f
