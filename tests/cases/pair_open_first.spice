* Pair with device 1 left open, which must stop the run
* Hand values: id1_ua = 0, id2_ua = 1.2, and no vos_mv
.subckt nap_pair G1 G2 D1 D2 S B VSS
RG1 G1 VSS 1G
G2 S D2 cur='10u * (v(S) - v(G2) - 1)'
.ends nap_pair
