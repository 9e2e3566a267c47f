* A1 whose output resistance is 1/101 of the inductor at 1 Hz
.include ota_model.spice

.subckt nap_ota1 INP INN OUTP OUTN VCM ITAIL BT BN CN CP NG VDD VSS
X1 INP INN OUTP OUTN VCM VDD VSS ota_model gm=508.322n ro=6.22098e10 fp2=1meg cin=500f supply=1u
.ends nap_ota1

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
