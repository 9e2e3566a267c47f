* Pair with device 2 left open, which must stop the run
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
RG2 G2 VSS 1G
.ends nap_pair
