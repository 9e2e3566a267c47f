* A1 of 74.4 dB with a resonance of Q 100 at 20.18 MHz, midway between two
* points of the sweep, that lifts the gain back to about 1.05
.include ota_model.spice

.subckt nap_ota1 INP INN OUTP OUTN VCM ITAIL BT BN CN CP NG VDD VSS
EDIFF diff VSS INP INN 1
RRES diff mid 1.268
LRES mid slow 1u
CRES slow VSS 62.2p
GOUTP VSS OUTP slow VSS 761.652n
GOUTN OUTN VSS slow VSS 761.652n
GROP OUTP VCM OUTP VCM 289.026p
GRON OUTN VCM OUTN VCM 289.026p
ISUPPLY VDD VSS 1u
.ends nap_ota1

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
