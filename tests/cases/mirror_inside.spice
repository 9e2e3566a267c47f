* Ideal mirror at a ratio of 12.108, 0.9 % over the set 12
.subckt nap_mirror IN OUT BIAS S VSS
VSENSE S sense 0
RIN sense IN 10Meg
FOUT S OUT VSENSE 12.108
.ends nap_mirror
