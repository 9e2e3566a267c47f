* Garbled case of bench/netcaps.py: a value with an unknown scale
C0 XP VSS 1.0f
C1 XN VSS 1.0x
C2 YP VSS 1f
C3 YN VSS 1f
C4 XP OUTP 0.1f
C5 XN OUTN 0.1f
