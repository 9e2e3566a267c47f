* Hand case of bench/netcaps.py: the P side reads more, OUTP to XP couples most
* Its figures are worked out by hand in tests/test_netcaps.py.
.subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
X0 XP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
C0 XP VSS 1.5f
C1 XN VSS 1.2e-15
C2 xp outp 0.25f
C3 XN OUTN 2.0e-16
C4 XP OUTN 0.04f
C5 YP VSS 3f
C6 YN VSS 3.5f
C7 YP OUTP 1f
C8 XN OUTP 0.01f
.ends
