* A2 of 100 dB with its output pole at 5 Hz, under the 10 Hz reading
.include ota_model.spice

.subckt nap_ota2 INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS
X1 INP INN OUTP OUTN VCM VDD VSS ota_model gm=734.895n ro=1.36074e11 fp2=10meg cin=50f supply=0.5u
.ends nap_ota2

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
