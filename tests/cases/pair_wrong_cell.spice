* Pair under another name, so that the bench finds no nap_pair
.subckt other_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1)'
.ends other_pair
