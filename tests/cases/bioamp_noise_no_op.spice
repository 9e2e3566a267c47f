* The block beside a node that has no DC solution: a current fed into it can
* leave only through a capacitor, so no operating point converges
.include bioamp_model.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model
IX VSS stuck 1p
CX stuck VSS 1f

* Stand-ins for the nets that the bench's .nodeset names
RXP XP VCM 1
RXN XN VCM 1
RYP YP VCM 1
RYN YN VCM 1
RV2P V2P VCM 1
RV2N V2N VCM 1
.ends nap_bioamp
