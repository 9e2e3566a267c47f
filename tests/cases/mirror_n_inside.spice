* Ideal NMOS mirror at a ratio of 0.991, 0.9 % under the set 1
.subckt nap_mirror_n IN OUT BIAS S
VSENSE sense S 0
RIN IN sense 10Meg
FOUT OUT S VSENSE 0.991
.ends nap_mirror_n
