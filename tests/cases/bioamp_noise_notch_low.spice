* Notch at 110 Hz on both inputs, which sets the highest fall of 3 dB under 1 kHz
.include bioamp_model.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
* Series resistor and a shunt resonator on each input
RSP INP inner_p 200
RSN INN inner_n 200
LP inner_p mid_p 1
CP mid_p VCM 2.0934u
LN inner_n mid_n 1
CN mid_n VCM 2.0934u
X1 inner_p inner_n OUTP OUTN VCM IBIAS VDD VSS bioamp_model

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
