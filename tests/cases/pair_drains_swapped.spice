* Ideal pair with its drains exchanged in the port list, device 2 needing its
* gate 1 mV higher. The loop then nulls the same difference with the opposite
* sign, and the operating point lies where the drain currents are equal, as
* for the pair in order. Hand values: vos_mv = 1, id1_ua = id2_ua = 0.6.
.subckt nap_pair G1 G2 D2 D1 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 + 0.001)'
.ends nap_pair
