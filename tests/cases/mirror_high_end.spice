* Ideal mirror of 12 with 15 Mohm from the output to ground: the error is largest
* at the top of the sweep, 2.9 V / 15 Mohm / 1.2 uA = 16.11 %
.subckt nap_mirror IN OUT BIAS S VSS
VSENSE S sense 0
RIN sense IN 10Meg
FOUT S OUT VSENSE 12
ROUT OUT VSS 15Meg
.ends nap_mirror
