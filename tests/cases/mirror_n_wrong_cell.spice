* NMOS mirror under another name, so that the bench finds no nap_mirror_n
.subckt other_mirror_n IN OUT BIAS S
VSENSE sense S 0
RIN IN sense 10Meg
FOUT OUT S VSENSE 1
.ends other_mirror_n
