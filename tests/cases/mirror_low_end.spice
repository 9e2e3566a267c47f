* Ideal mirror of 12 with 15 Mohm from the output to S: the error is largest
* with the output at ground, 3.3 V / 15 Mohm / 1.2 uA = 0.1833 = 18.33 %
.subckt nap_mirror IN OUT BIAS S VSS
VSENSE S sense 0
RIN sense IN 10Meg
FOUT S OUT VSENSE 12
ROUT S OUT 15Meg
.ends nap_mirror
