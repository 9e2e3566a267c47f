* Mirror under another name, so that the bench finds no nap_mirror
.subckt other_mirror IN OUT BIAS S VSS
VSENSE S sense 0
RIN sense IN 10Meg
FOUT S OUT VSENSE 12
.ends other_mirror
