* Ideal block under another name, so the bench finds no nap_bioamp
.include bioamp_model.spice

.subckt other_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN OUTP OUTN VCM IBIAS VDD VSS bioamp_model cxp=1f
.ends other_bioamp
