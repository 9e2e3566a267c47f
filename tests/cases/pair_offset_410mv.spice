* Ideal pair, 10 uS per device, device 2 needs its gate 410 mV higher, which
* must stop the run although both devices conduct. Hand values: the loop holds
* tanh(2e8 di) = 0.82, so di = 5.8 nA and the gate settles at 409.42 mV, past
* the 400 mV at which the bench calls the loop bound. id1_ua = 0.5971 and
* id2_ua = 0.6029, and no vos_mv.
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 + 0.41)'
.ends nap_pair
