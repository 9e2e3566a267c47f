* Band-pass fixture with a notch 2.7 dB deep at 100 Hz and one 3.3 dB deep at 3 kHz
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN MP MN VCM IBIAS VDD VSS bioamp_model req=2e15 gm1=100u
CMP MP VSS 1p
CMN MN VSS 1p
XNOTCHP0 MP AP0 VCM bioamp_ac_notch r=1meg rs=2.642meg l=11.59k c=218.5p
XNOTCHP1 AP0 OUTP VCM bioamp_ac_notch r=1meg rs=2.119meg l=330.9 c=8.505p
XNOTCHN0 MN AN0 VCM bioamp_ac_notch r=1meg rs=2.642meg l=11.59k c=218.5p
XNOTCHN1 AN0 OUTN VCM bioamp_ac_notch r=1meg rs=2.119meg l=330.9 c=8.505p
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
