* A1 of 90 dB with a resonance at 20 MHz that lifts the gain back to 0.95
* after it has fallen through unity near 1.27 MHz
.include ota_model.spice

.subckt nap_ota1 INP INN OUTP OUTN VCM ITAIL BT BN CN CP NG VDD VSS
EDIFF diff VSS INP INN 1
RRES diff mid 8.3847
LRES mid slow 1u
CRES slow VSS 63.3p
GOUTP VSS OUTP slow VSS 4.56991u
GOUTN OUTN VSS slow VSS 4.56991u
GROP OUTP VCM OUTP VCM 289.026p
GRON OUTN VCM OUTN VCM 289.026p
ISUPPLY VDD VSS 1u
.ends nap_ota1

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
