* Parts of the step bench's cases

* Nets named in the bench's nodeset
* ngspice stops on a nodeset of a net that does not exist, and the model has
* no summing nodes, so each case holds nets of these names at VCM.
.subckt step_nets XP XN YP YN V2P V2N VCM
RXP XP VCM 1
RXN XN VCM 1
RYP YP VCM 1
RYN YN VCM 1
RV2P V2P VCM 1
RV2N V2N VCM 1
.ends step_nets

* Linear stand-in for the block
* OUTP - OUTN is offset + through (INP - INN) plus INP - INN through two
* high-pass sections (gain, tau and gain2, tau2), split evenly about VCM.
.subckt step_model INP INN OUTP OUTN VCM
+ params: offset=0 through=0 gain=10 tau=100m gain2=0 tau2=1
EDIFF diff VCM INP INN 1
CFIRST diff first 1n
RFIRST first VCM {tau / 1n}
CSECOND diff second 1n
RSECOND second VCM {tau2 / 1n}
EP1 OUTP p1 first VCM {gain / 2}
EP2 p1 p2 second VCM {gain2 / 2}
EP3 p2 p3 diff VCM {through / 2}
VP p3 VCM {offset / 2}
EN1 OUTN n1 first VCM {-gain / 2}
EN2 n1 n2 second VCM {-gain2 / 2}
EN3 n2 n3 diff VCM {-through / 2}
VN n3 VCM {-offset / 2}
.ends step_model
