* 1 Mohm in series with INP, with Req and the amplifiers far quieter
.include bioamp_model.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
RNOISE INP inner 1meg
X1 inner INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model req=1e16 r1=1e15 r2=1e15

* Stand-ins for the nets that the bench's .nodeset names
* ngspice refuses a .nodeset with an expression on a net that does not exist,
* and these nets lie inside the model.
RXP XP VCM 1
RXN XN VCM 1
RYP YP VCM 1
RYN YN VCM 1
RV2P V2P VCM 1
RV2N V2N VCM 1
.ends nap_bioamp
