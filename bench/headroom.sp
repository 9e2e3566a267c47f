Saturation margins of the amplifiers and their bias

* A1 and A2 at the block's operating point, each with unity DC feedback
* through large inductors, as in the ota1 and ota2 benches
.param vcm = {vdd/2}
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
IBIAS vdd ibias 100n
XBIAS ibias bn1 bn2 pg bt cn cp ng vdd 0 nap_bias
XA1 a1p a1n o1p o1n vcm pg bt bn1 cn cp ng vdd 0 nap_ota1
LA1P o1n a1p 1e12
LA1N o1p a1n 1e12
CA1P o1p 0 1.15p
CA1N o1n 0 1.15p
XA2 a2p a2n o2p o2n vcm pg bt bn2 cn cp ng vdd 0 nap_ota2
LA2P o2n a2p 1e12
LA2N o2p a2n 1e12

.control
set noaskquit
set strict_errorhandling


* Find the operating point as the ota benches do
optran 1 1 1 0 1u 0
op
.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Margin from saturation, |Vds| - |Vdsat|, of one device of each kind
* The triode devices of the common-mode feedback are left out, because they are
* meant to be in triode.
let a1_tail_v = abs(@m.xa1.xt1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xt1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_tail_cascode_v = abs(@m.xa1.xt3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xt3_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_pair_v = abs(@m.xa1.xpair.xa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xpair.xa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_sink_v = abs(@m.xa1.xs1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa1.xs1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a1_ncascode_v = abs(@m.xa1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa1.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a1_pcascode_v = abs(@m.xa1.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_load_v = abs(@m.xa1.xpl1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xpl1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_replica_load_v = abs(@m.xa1.xpl3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xpl3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_replica_cascode_v = abs(@m.xa1.xpc3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa1.xpc3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a1_cm_pair_v = abs(@m.xa1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa1.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a1_cm_tail_v = abs(@m.xa1.xmt1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa1.xmt1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a2_tail_v = abs(@m.xa2.xt1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xt1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_tail_cascode_v = abs(@m.xa2.xt3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xt3_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_pair_v = abs(@m.xa2.xa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_sink_v = abs(@m.xa2.xs1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa2.xs1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a2_ncascode_v = abs(@m.xa2.xc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa2.xc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a2_pcascode_v = abs(@m.xa2.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_load_v = abs(@m.xa2.xpl1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xpl1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_replica_load_v = abs(@m.xa2.xpl3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xpl3_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_replica_cascode_v = abs(@m.xa2.xpc3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa2.xpc3_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let a2_cm_pair_v = abs(@m.xa2.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa2.xm6.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let a2_cm_tail_v = abs(@m.xa2.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa2.xmt1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_nmos_mirror_v = abs(@m.xbias.xno2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xno2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_bt_cascode_v = abs(@m.xbias.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_pg_cascode_v = abs(@m.xbias.xnc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_bt_mirror_v = abs(@m.xbias.xno1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xno1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_cp_sink_v = abs(@m.xbias.xno4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xno4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_pmos_mirror_v = abs(@m.xbias.xpo3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpo3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_cn_cascode_v = abs(@m.xbias.xpc3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpc3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_bn1_cascode_v = abs(@m.xbias.xpc5_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpc5_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_bn2_cascode_v = abs(@m.xbias.xpc8.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpc8.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_pmos_reference_v = abs(@m.xbias.xpr1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpr1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_pmos_ref_cascode_v = abs(@m.xbias.xpr3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xpr3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let bias_bn1_replica_cascode_v = abs(@m.xbias.xrc5_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xrc5_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let bias_bn1_replica_sink_v = abs(@m.xbias.xrs5_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xrs5_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
print a1_tail_v a1_tail_cascode_v a1_pair_v a1_sink_v a1_ncascode_v a1_pcascode_v a1_load_v a1_replica_load_v a1_replica_cascode_v a1_cm_pair_v a1_cm_tail_v a2_tail_v a2_tail_cascode_v a2_pair_v a2_sink_v a2_ncascode_v a2_pcascode_v a2_load_v a2_replica_load_v a2_replica_cascode_v a2_cm_pair_v a2_cm_tail_v bias_nmos_mirror_v bias_bt_cascode_v bias_pg_cascode_v bias_bt_mirror_v bias_cp_sink_v bias_pmos_mirror_v bias_cn_cascode_v bias_bn1_cascode_v bias_bn2_cascode_v bias_pmos_reference_v bias_pmos_ref_cascode_v bias_bn1_replica_cascode_v bias_bn1_replica_sink_v

* Smallest margin of all
let margins = vector(35)
let margins[0] = a1_tail_v
let margins[1] = a1_tail_cascode_v
let margins[2] = a1_pair_v
let margins[3] = a1_sink_v
let margins[4] = a1_ncascode_v
let margins[5] = a1_pcascode_v
let margins[6] = a1_load_v
let margins[7] = a1_replica_load_v
let margins[8] = a1_replica_cascode_v
let margins[9] = a1_cm_pair_v
let margins[10] = a1_cm_tail_v
let margins[11] = a2_tail_v
let margins[12] = a2_tail_cascode_v
let margins[13] = a2_pair_v
let margins[14] = a2_sink_v
let margins[15] = a2_ncascode_v
let margins[16] = a2_pcascode_v
let margins[17] = a2_load_v
let margins[18] = a2_replica_load_v
let margins[19] = a2_replica_cascode_v
let margins[20] = a2_cm_pair_v
let margins[21] = a2_cm_tail_v
let margins[22] = bias_nmos_mirror_v
let margins[23] = bias_bt_cascode_v
let margins[24] = bias_pg_cascode_v
let margins[25] = bias_bt_mirror_v
let margins[26] = bias_cp_sink_v
let margins[27] = bias_pmos_mirror_v
let margins[28] = bias_cn_cascode_v
let margins[29] = bias_bn1_cascode_v
let margins[30] = bias_bn2_cascode_v
let margins[31] = bias_pmos_reference_v
let margins[32] = bias_pmos_ref_cascode_v
let margins[33] = bias_bn1_replica_cascode_v
let margins[34] = bias_bn1_replica_sink_v
let min_margin_v = minimum(margins)
print min_margin_v
.endc

.end
