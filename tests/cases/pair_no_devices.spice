* Pair with no device, only 1 Gohm from S to B, which must stop the run
* Hand values: no drain current, id1_ua = id2_ua = 0, and no vos_mv
.subckt nap_pair G1 G2 D1 D2 S B VSS
RSB S B 1G
.ends nap_pair
