Cross capacitances of nap_caparray at 1 kHz

* Terminals biased at mid supply
.param vbias = {vdd/2}

* One copy of the array for each driven net, the other terminals at AC ground
.subckt drive_copy ref params: drv_inp=0 drv_inn=0 drv_v2n=0 drv_v2p=0 drv_outp=0 drv_outn=0
XDUT xp xn yp yn inp inn outp outn v2p v2n ref nap_caparray
VXP xp ref dc {vbias} ac 0
VXN xn ref dc {vbias} ac 0
VYP yp ref dc {vbias} ac 0
VYN yn ref dc {vbias} ac 0
VINP inp ref dc {vbias} ac {drv_inp}
VINN inn ref dc {vbias} ac {drv_inn}
VV2N v2n ref dc {vbias} ac {drv_v2n}
VV2P v2p ref dc {vbias} ac {drv_v2p}
VOUTP outp ref dc {vbias} ac {drv_outp}
VOUTN outn ref dc {vbias} ac {drv_outn}
.ends drive_copy

XINP 0 drive_copy drv_inp=1 drv_inn=0 drv_v2n=0 drv_v2p=0 drv_outp=0 drv_outn=0
XINN 0 drive_copy drv_inp=0 drv_inn=1 drv_v2n=0 drv_v2p=0 drv_outp=0 drv_outn=0
XV2N 0 drive_copy drv_inp=0 drv_inn=0 drv_v2n=1 drv_v2p=0 drv_outp=0 drv_outn=0
XV2P 0 drive_copy drv_inp=0 drv_inn=0 drv_v2n=0 drv_v2p=1 drv_outp=0 drv_outn=0
XOUTP 0 drive_copy drv_inp=0 drv_inn=0 drv_v2n=0 drv_v2p=0 drv_outp=1 drv_outn=0
XOUTN 0 drive_copy drv_inp=0 drv_inn=0 drv_v2n=0 drv_v2p=0 drv_outp=0 drv_outn=1

.control
set noaskquit
ac lin 1 1k 1k

* Capacitance in fF from the current into each summing net
let w = 2 * pi * real(frequency)
let c3p_ff = abs(i(v.xinp.vxp)) / w * 1e15
let c3n_ff = abs(i(v.xinn.vxn)) / w * 1e15
let c4p_ff = abs(i(v.xv2n.vxp)) / w * 1e15
let c4n_ff = abs(i(v.xv2p.vxn)) / w * 1e15
let c2p_ff = abs(i(v.xv2p.vyp)) / w * 1e15
let c2n_ff = abs(i(v.xv2n.vyn)) / w * 1e15
let c1p_ff = abs(i(v.xoutp.vyp)) / w * 1e15
let c1n_ff = abs(i(v.xoutn.vyn)) / w * 1e15
print c3p_ff c3n_ff c4p_ff c4n_ff c2p_ff c2n_ff c1p_ff c1n_ff

* Errors against the drawn ratios (16 and 12.5), each side, then the worse side
* A capacitor that reads zero gives an error of 1e6 %, never a divide error.
let c3_c4_err_p_pct = 1e6
let c3_c4_err_n_pct = 1e6
let c2_c1_err_p_pct = 1e6
let c2_c1_err_n_pct = 1e6
if c4p_ff > 0
  let c3_c4_err_p_pct = abs(c3p_ff / c4p_ff / 16 - 1) * 100
end
if c4n_ff > 0
  let c3_c4_err_n_pct = abs(c3n_ff / c4n_ff / 16 - 1) * 100
end
if c1p_ff > 0
  let c2_c1_err_p_pct = abs(c2p_ff / c1p_ff / 12.5 - 1) * 100
end
if c1n_ff > 0
  let c2_c1_err_n_pct = abs(c2n_ff / c1n_ff / 12.5 - 1) * 100
end
print c3_c4_err_p_pct c3_c4_err_n_pct c2_c1_err_p_pct c2_c1_err_n_pct
if c3_c4_err_p_pct > c3_c4_err_n_pct
  let c3_c4_err_pct = c3_c4_err_p_pct
else
  let c3_c4_err_pct = c3_c4_err_n_pct
end
if c2_c1_err_p_pct > c2_c1_err_n_pct
  let c2_c1_err_pct = c2_c1_err_p_pct
else
  let c2_c1_err_pct = c2_c1_err_n_pct
end
print c3_c4_err_pct
print c2_c1_err_pct
.endc

.end
