* Ideal pair, 10 uS per device, device 2 needs its gate 1 mV lower: -1 mV
.subckt nap_pair G1 G2 D1 D2 S B VSS
G1 S D1 cur='10u * (v(S) - v(G1) - 1)'
G2 S D2 cur='10u * (v(S) - v(G2) - 1 - 0.001)'
.ends nap_pair
