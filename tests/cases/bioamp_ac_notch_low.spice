* Band-pass fixture with a notch 3.3 dB deep at 100 Hz and one 2.7 dB deep at 3 kHz
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN MP MN VCM IBIAS VDD VSS bioamp_model req=2e15 gm1=100u
CMP MP VSS 1p
CMN MN VSS 1p
XNOTCHP0 MP AP0 VCM bioamp_ac_notch r=1meg rs=2.103meg l=9877 c=256.5p
XNOTCHP1 AP0 OUTP VCM bioamp_ac_notch r=1meg rs=2.687meg l=391.2 c=7.194p
XNOTCHN0 MN AN0 VCM bioamp_ac_notch r=1meg rs=2.103meg l=9877 c=256.5p
XNOTCHN1 AN0 OUTN VCM bioamp_ac_notch r=1meg rs=2.687meg l=391.2 c=7.194p
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
