* A2 whose output resistance is 1/99 of the inductor at 10 Hz
.include ota_model.spice

.subckt nap_ota2 INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS
X1 INP INN OUTP OUTN VCM VDD VSS ota_model gm=157.564n ro=6.34665e11 fp2=10meg cin=50f supply=0.5u
.ends nap_ota2

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
