* Ideal pair, 10 uS per device, device 2 needs its gate 390 mV higher, which
* the loop reaches inside its 0.5 V swing. Hand values: the loop holds
* tanh(2e8 di) = 0.78, so di = 5.2 nA, the gate falls 0.52 mV short and
* vos_mv = 389.48, with id1_ua = 0.5974 and id2_ua = 0.6026.
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 + 0.39)'
.ends nap_pair
