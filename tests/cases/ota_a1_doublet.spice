* A1 of 90 dB whose gain steps down by 0.92 dB through a pole at 0.9 Hz and a
* zero at 1 Hz, which the 1 Hz reading can't tell from the DC gain
.include ota_model.spice

.subckt nap_ota1 INP INN OUTP OUTN VCM ITAIL BT BN CN CP NG VDD VSS
EINP xp VSS INP VSS 1
EINN xn VSS INN VSS 1
GXP VSS yp xp VSS 1u
GXN VSS yn xn VSS 1u
GYP yp VSS yp VSS 1u
GYN yn VSS yn VSS 1u
CZP xp yp {1u / 6.283185307179586}
CZN xn yn {1u / 6.283185307179586}
CXP yp VSS {1u / 6.283185307179586 * (1 / 0.9 - 1)}
CXN yn VSS {1u / 6.283185307179586 * (1 / 0.9 - 1)}
X1 yp yn OUTP OUTN VCM VDD VSS ota_model gm=9.13982u ro=3.45989e9 fp2=1.89717meg cin=1f supply=1u
.ends nap_ota1

.subckt nap_bias IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS
X1 IBIAS ITAIL1 BN1 BN2 PG BT CN CP NG VDD VSS ota_bias
.ends nap_bias
