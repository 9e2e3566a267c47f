* Band-pass fixture with a notch of Q 500 at 507 Hz, between two sweep points
.include bioamp_model.spice
.include bioamp_ac_parts.spice

.subckt nap_bioamp INP INN OUTP OUTN VCM IBIAS VDD VSS
X1 INP INN MP MN VCM IBIAS VDD VSS bioamp_model req=2e15 gm1=100u
CMP MP VSS 1p
CMN MN VSS 1p
XNOTCHP0 MP OUTP VCM bioamp_ac_notch r=1meg rs=1 l=156.9k c=628.1f
XNOTCHN0 MN OUTN VCM bioamp_ac_notch r=1meg rs=1 l=156.9k c=628.1f
XNETS XP XN YP YN V2P V2N VCM bioamp_ac_nets
.ends nap_bioamp
