* Ideal pair with 0.58 uA of the tail lost to VSS, device 2 needing its gate
* 1 mV higher. Hand values: id1_ua = id2_ua = (1.2 - 0.58) / 2 = 0.31, just
* over a quarter of the tail, and vos_mv = 1.
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 + 0.001)'
ILEAK S VSS 0.58u
.ends nap_pair
