* Array under another name, so that the bench finds no nap_caparray
.subckt other_array XP XN YP YN INP INN OUTP OUTN V2P V2N VSS
C3P XP INP 1600f
.ends other_array
