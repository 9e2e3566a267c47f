Pseudo-resistors of nap_pseudores

* Terminals at mid supply, so that each element sits at zero bias
.param vbias = {vdd/2}

* Supply and the bias network of the elements
* IBIAS is 100 nA from the supply, as in the front end. The elements take
* their bias current from the supply through a sense source on the first copy.
VDD vdd 0 {vdd}
IBIAS vdd ibias 100n
XBIAS ibias bn1 bn2 pg bt cn cp ng vdd 0 nap_bias
XPRB ng ibias rp rn vdd 0 nap_prbias
VSENSE vdd vdd_sensed 0

* One copy for each driven element and each DC voltage across it (A above B),
* the other terminals at AC ground
.subckt drive_copy ref rp rn supply params: drv_p=0 drv_n=0 across=0
XDUT ap bp an bn rp rn supply ref nap_pseudores
VAP ap ref dc {vbias + across} ac {drv_p}
VBP bp ref dc {vbias} ac 0
VAN an ref dc {vbias + across} ac {drv_n}
VBN bn ref dc {vbias} ac 0
.ends drive_copy

XP 0 rp rn vdd_sensed drive_copy drv_p=1 drv_n=0
XN 0 rp rn vdd drive_copy drv_p=0 drv_n=1

* Copies under offset, as when an output swings about its summing node
* Both elements of a copy are driven, because at 1 mHz only their in-phase
* currents are read, and each flows into its own B terminal.
X250mv 0 rp rn vdd drive_copy drv_p=1 drv_n=1 across=0.25
Xm250mv 0 rp rn vdd drive_copy drv_p=1 drv_n=1 across=-0.25
X500mv 0 rp rn vdd drive_copy drv_p=1 drv_n=1 across=0.5
Xm500mv 0 rp rn vdd drive_copy drv_p=1 drv_n=1 across=-0.5

* Copy for the large-signal currents, both A terminals stepped about B
XDC da dbp da dbn rp rn vdd 0 nap_pseudores
VDA da 0 dc {vbias}
VDBP dbp 0 dc {vbias}
VDBN dbn 0 dc {vbias}

* Well-to-substrate diode, which the extraction leaves out. Each device's n-well
* is drawn 2.88 x 1.08 um on its outer terminal, and B faces the summing node.
* The diode is placed at a million times the drawn well and its current divided
* by a million, because gmin across one drawn well passes more than its leakage
* at 0 C. The junction multipliers scale only the diode capacitance, which no
* reading here uses.
.param well_area = 3.1104
.param well_perimeter = 7.92
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice

* Copy for the well leakage: A terminals held as outputs, B terminals stepped
* below them, each element's current and the well's read apart
XW wa wbp wa wbn rp rn vdd 0 nap_pseudores
VWA wa 0 dc {vbias}
VWX wa wb dc 0 ac 1
VSBP wbp wb dc 0
VSBN wbn wb dc 0
VWELL wb well dc 0
DWELL 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area={1e6 * well_area} pj={1e6 * well_perimeter}

.control
set noaskquit

* Stop at the first analysis that fails, and count an operating point that does
* not converge as such a failure. The simulator would otherwise fall back to a
* 10 us transient, far short of the seconds these nodes need to settle, and its
* answer would be read as a figure.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Stop when the elements draw no bias current
* Without their bias the elements' gates float, and the readings below would
* describe a circuit that the front end never holds.
let bias_pa = i(vsense) * 1e12
if bias_pa lt 1
  echo "pseudores: the elements draw $&bias_pa pA of bias current, so their bias is missing"
  let stop = 1 / 0
  quit 1
end
print bias_pa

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

* Read each element under offset, with the same rule
foreach element p n
  foreach across 250mv m250mv 500mv m500mv
    let g = real(i(v.x{$across}.vb{$element}))
    let r_{$element}_{$across}_tohm = 0
    let read_{$element}_{$across} = 0
    if g > 0
      let r_{$element}_{$across}_tohm = 1 / g / 1e12
      let read_{$element}_{$across} = 1
    else
      echo "pseudores: the {$element} element passes no in-phase current at {$across}"
    end
  end
end
print r_p_250mv_tohm r_p_m250mv_tohm r_n_250mv_tohm r_n_m250mv_tohm
print r_p_500mv_tohm r_p_m500mv_tohm r_n_500mv_tohm r_n_m500mv_tohm

* Lowest of the four readings at each voltage
foreach across 250mv 500mv
  let readings = vector(4)
  let readings[0] = r_p_{$across}_tohm
  let readings[1] = r_p_m{$across}_tohm
  let readings[2] = r_n_{$across}_tohm
  let readings[3] = r_n_m{$across}_tohm
  let all_read = read_p_{$across} * read_p_m{$across} * read_n_{$across} * read_n_m{$across}
  let r_{$across}_tohm = 0
  if all_read > 0
    let r_{$across}_tohm = minimum(readings)
  end
end
print r_250mv_tohm r_500mv_tohm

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
* Tighten abstol for these operating points alone. At its default of 1 pA, a
* point with no free node is accepted after one step, and the recovery row's
* limit is 0.1 pA.
op
set level_op = $curplot
setplot new
set currents = $curplot
let level = {$level_op}.dbp
option abstol=1e-15
let across = level + -1
alter vda dc = $&across
op
set point = $curplot
setplot $currents
let i_p_m1v_pa = {$point}.vdbp#branch * 1e12
let i_n_m1v_pa = {$point}.vdbn#branch * 1e12
let across = level + -0.1
alter vda dc = $&across
op
set point = $curplot
setplot $currents
let i_p_m100mv_pa = {$point}.vdbp#branch * 1e12
let i_n_m100mv_pa = {$point}.vdbn#branch * 1e12
let across = level + 0.1
alter vda dc = $&across
op
set point = $curplot
setplot $currents
let i_p_100mv_pa = {$point}.vdbp#branch * 1e12
let i_n_100mv_pa = {$point}.vdbn#branch * 1e12
let across = level + 1
alter vda dc = $&across
op
set point = $curplot
setplot $currents
let i_p_1v_pa = {$point}.vdbp#branch * 1e12
let i_n_1v_pa = {$point}.vdbn#branch * 1e12
alter vda dc = $&level
option abstol=1e-12
print i_p_m1v_pa i_p_m100mv_pa i_p_100mv_pa i_p_1v_pa
print i_n_m1v_pa i_n_m100mv_pa i_n_100mv_pa i_n_1v_pa

* Smallest current at 1 V, which sets the recovery from a large step
let i_1v_min_pa = 0
if $?both_read
  let ends = vector(4)
  let ends[0] = abs(i_p_m1v_pa)
  let ends[1] = abs(i_p_1v_pa)
  let ends[2] = abs(i_n_m1v_pa)
  let ends[3] = abs(i_n_1v_pa)
  let i_1v_min_pa = minimum(ends)
end
print i_1v_min_pa

* Well leakage into the B terminal, and the voltage it sets across each element
* The element's current is the integral of its 1 mHz conductance from zero bias.
* Its DC current can't be used, because the kit's device leaves tens of aA of
* round-off in every DC current, about the leakage at 27 C and more below.
* The B terminals are stepped down from the A terminals in 5 mV steps, up to
* 1 V, until each element carries the leakage.
setplot new
set store = $curplot
let step = 5e-3
let across = 0
foreach element p n
  let well_offset_{$element}_mv = 1e6
  let found_{$element} = 0
  let current_{$element} = 0
  let g_{$element} = 0
end
while across le 1 & found_p * found_n lt 1
  alter vwx dc = $&across
  op
  set op_plot = $curplot
  ac lin 1 1m 1m
  set ac_plot = $curplot
  setplot $store
  let leak = {$op_plot}.vwell#branch / 1e6
  if across eq 0
    let well_leak_fa = leak * 1e15
  end
  foreach element p n
    let g = real({$ac_plot}.vsb{$element}#branch)
    let current = current_{$element} + (g_{$element} + g) / 2 * step * (across gt 0)
    let crossed = (across gt 0) * (current ge leak) * (found_{$element} lt 1)
    if crossed > 0
      * Place the crossing within the step, with the conductance linear across it
      let slope = step * g_{$element}
      let bend = step * (g - g_{$element}) / 2
      let deficit = current_{$element} - leak
      let fraction = -2 * deficit / (slope + sqrt(slope * slope - 4 * bend * deficit))
      let well_offset_{$element}_mv = (across - step + fraction * step) * 1e3
      let found_{$element} = 1
    end
    let current_{$element} = current
    let g_{$element} = g
  end
  let across = across + step
end
if found_p lt 1
  echo "pseudores: the P element does not carry the well leakage within 1 V"
end
if found_n lt 1
  echo "pseudores: the N element does not carry the well leakage within 1 V"
end
print well_leak_fa well_offset_p_mv well_offset_n_mv

* Larger offset of the pair
let well_offset_mv = 1e6
if found_p * found_n gt 0
  let well_offset_mv = well_offset_p_mv
  if well_offset_n_mv gt well_offset_p_mv
    let well_offset_mv = well_offset_n_mv
  end
end
print well_offset_mv
.endc

.end
