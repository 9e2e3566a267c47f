* A2 of 90 dB with no input capacitance and a resonance at 20 MHz that lifts
* the gain back to 0.95 after it has fallen through unity near 1.27 MHz
.include ota_model.spice

.subckt nap_ota2 INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS
EDIFF diff VSS INP INN 1
RRES diff mid 8.3847
LRES mid slow 1u
CRES slow VSS 63.3p
GOUTP VSS OUTP slow VSS 765.331n
GOUTN OUTN VSS slow VSS 765.331n
GROP OUTP VCM OUTP VCM 48.4037p
GRON OUTN VCM OUTN VCM 48.4037p
ISUPPLY VDD VSS 1u
.ends nap_ota2

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
