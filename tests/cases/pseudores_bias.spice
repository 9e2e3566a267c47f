* Stand-ins for the bias network of the pseudo-resistors
* Every gate of nap_bias and its IBIAS pin are tied to VSS through 1 Mohm, and
* nap_prbias holds RP and RN at fixed voltages. Neither draws current from the
* sensed supply, so the bench's bias_pa is only what the case's nap_pseudores
* draws. Unless a case says otherwise, each of its elements draws 20 pA from VDD
* (IBIASP, IBIASN), and bias_pa reads 40 pA.
.subckt nap_bias IBIAS BN1 BN2 PG BT CN CP NG VDD VSS
RIBIAS IBIAS VSS 1meg
RBN1 BN1 VSS 1meg
RBN2 BN2 VSS 1meg
RPG PG VSS 1meg
RBT BT VSS 1meg
RCN CN VSS 1meg
RCP CP VSS 1meg
RNG NG VSS 1meg
.ends nap_bias

.subckt nap_prbias NG IBIAS RP RN VDD VSS
VRP RP VSS 2.3
VRN RN VSS 0.8
.ends nap_prbias
