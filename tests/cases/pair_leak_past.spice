* Ideal pair with 0.62 uA of the tail lost to VSS, which must stop the run
* Hand values: id1_ua = id2_ua = (1.2 - 0.62) / 2 = 0.29, just under a quarter
* of the tail, and no vos_mv.
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 + 0.001)'
ILEAK S VSS 0.62u
.ends nap_pair
