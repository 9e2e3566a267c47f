* Ideal NMOS mirror of 1 with 150 Mohm from the output to S: the error is largest
* at the top of the sweep, 3.3 V / 150 Mohm / 100 nA = 22 %
.subckt nap_mirror_n IN OUT BIAS S
VSENSE sense S 0
RIN IN sense 10Meg
FOUT OUT S VSENSE 1
ROUT OUT S 150Meg
.ends nap_mirror_n
