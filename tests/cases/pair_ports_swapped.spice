* Ideal pair with gates and drains exchanged in the port list, which must stop
* the run. The bench's drain sources then hold the gates and no current reaches
* them. Hand values: id1_ua = id2_ua = 0, and no vos_mv.
.subckt nap_pair D1 D2 G1 G2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1)'
.ends nap_pair
