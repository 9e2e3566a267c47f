* Ideal block with equal summing nodes
.include bioamp_model.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model
* Give the model's inner nets the block's names
* The bench sets these nets by name, and ngspice stops on a nodeset of a net
* that does not exist.
VXP xp x1.xp 0
VXN xn x1.xn 0
VYP yp x1.yp 0
VYN yn x1.yn 0
VV2P v2p x1.v2p 0
VV2N v2n x1.v2n 0
.ends nap_bioamp
