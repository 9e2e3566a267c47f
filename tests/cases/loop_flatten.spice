* A small hierarchy for the flattening: kit devices, a MOS element, a POLY source,
* a current-controlled source and a global net
.global VBULK
.model nch nmos level=1

.subckt fl_pair G1 G2 D1 D2 S
XA D1 G1 S VBULK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XB D2 G2 S VBULK sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends fl_pair

.subckt fl_amp INP INN OUT VSS
XPAIR INP INN MID OUT TAIL fl_pair
MSINK TAIL BIAS VSS VSS nch w=1 l=1
VSENSE MID MIDR 0
FCOPY BIAS VSS VSENSE 1
RLOAD MIDR VSS 1meg
EAVG SENSE VSS POLY(2) OUT VSS INP VSS 0 0.5 0.5
+ 0
XCAP OUT INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends fl_amp

.subckt fl_top A B Y VSS
XAMP1 A B Y VSS fl_amp
XAMP2 Y B Z VSS fl_amp
.ends fl_top
