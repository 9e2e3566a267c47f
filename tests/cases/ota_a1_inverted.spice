* A1 with INP driving OUTN in phase, so the inductors close a positive loop
.include ota_model.spice

.subckt nap_ota1 INP INN OUTP OUTN VCM ITAIL BT BN CN CP NG VDD VSS
X1 INP INN OUTP OUTN VCM VDD VSS ota_model gm=9.13982u ro=3.45989e9 fp2=1.89717meg cin=500f supply=1u sense=-1
.ends nap_ota1

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
