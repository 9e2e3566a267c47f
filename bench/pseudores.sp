Pseudo-resistors of nap_pseudores

* Terminals at mid supply, so that each element sits at zero bias
.param vbias = {vdd/2}

* One copy for each driven element, the other terminals at AC ground
.subckt drive_copy ref params: drv_p=0 drv_n=0
XDUT ap bp an bn ref nap_pseudores
VAP ap ref dc {vbias} ac {drv_p}
VBP bp ref dc {vbias} ac 0
VAN an ref dc {vbias} ac {drv_n}
VBN bn ref dc {vbias} ac 0
.ends drive_copy

XP 0 drive_copy drv_p=1 drv_n=0
XN 0 drive_copy drv_p=0 drv_n=1

* Copy for the large-signal currents, both A terminals swept about B
XDC da dbp da dbn 0 nap_pseudores
VDA da 0 dc {vbias}
VDBP dbp 0 dc {vbias}
VDBN dbn 0 dc {vbias}

.control
set noaskquit

* Read each element at 1 mHz from its in-phase current
* Every figure starts at a value that fails its row. An element's own figures
* are set only when it passes in-phase current, and the worst of the pair only
* when both do, so an open element never leaves the other's value in its place.
ac lin 1 1m 1m
let g_p = real(i(v.xp.vbp))
let g_n = real(i(v.xn.vbn))
let r_p_tohm = 0
let r_n_tohm = 0
if g_p > 0
  let r_p_tohm = 1 / g_p / 1e12
  set p_read
else
  echo "pseudores: the P element passes no in-phase current"
end
if g_n > 0
  let r_n_tohm = 1 / g_n / 1e12
  set n_read
else
  echo "pseudores: the N element passes no in-phase current"
end
if $?p_read & $?n_read
  set both_read
end
print r_p_tohm r_n_tohm

* Lower resistance of the pair
let r_tohm = 0
if $?both_read
  let r_tohm = r_p_tohm
  if r_n_tohm < r_p_tohm
    let r_tohm = r_n_tohm
  end
end
print r_tohm

* Capacitance across each element at 1 kHz
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
let cf_p_ff = 1e6
let cf_n_ff = 1e6
if $?p_read
  let cf_p_ff = imag(i(v.xp.vbp)) / w * 1e15
end
if $?n_read
  let cf_n_ff = imag(i(v.xn.vbn)) / w * 1e15
end
print cf_p_ff cf_n_ff

* Larger capacitance of the pair
let cf_ff = 1e6
if $?both_read
  let cf_ff = cf_p_ff
  if cf_n_ff > cf_p_ff
    let cf_ff = cf_n_ff
  end
end
print cf_ff

* Currents at 0.1 V and 1 V across each element, both signs (pA, into B)
op
let low = v(dbp) - 1
let high = v(dbp) + 1
dc vda $&low $&high 0.1
let ip = i(vdbp) * 1e12
let in = i(vdbn) * 1e12
let i_p_m1v_pa = ip[0]
let i_p_m100mv_pa = ip[9]
let i_p_100mv_pa = ip[11]
let i_p_1v_pa = ip[20]
let i_n_m1v_pa = in[0]
let i_n_m100mv_pa = in[9]
let i_n_100mv_pa = in[11]
let i_n_1v_pa = in[20]
print i_p_m1v_pa i_p_m100mv_pa i_p_100mv_pa i_p_1v_pa
print i_n_m1v_pa i_n_m100mv_pa i_n_100mv_pa i_n_1v_pa

* Smallest current at 1 V, which sets the recovery from a large step
let i_1v_min_pa = 0
if $?both_read
  let ends = vector(4)
  let ends[0] = abs(ip[0])
  let ends[1] = abs(ip[20])
  let ends[2] = abs(in[0])
  let ends[3] = abs(in[20])
  let i_1v_min_pa = minimum(ends)
end
print i_1v_min_pa
.endc

.end
