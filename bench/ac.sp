Closed-loop response of nap_bioamp

* Supply, mid-rail reference and bias
VDD vdd 0 {vdd}
EVCM vcm 0 vdd 0 0.5
IBIAS vdd ibias 100n
XDUT inp inn outp outn vcm ibias vdd 0 nap_bioamp

* Output loads
CLOADP outp 0 1p
CLOADN outn 0 1p

* Differential drive about VCM
VIN drive 0 dc 0 ac 1
EINP inp vcm drive 0 0.5
EINN inn vcm drive 0 -0.5

* One pseudo-resistor pair with its own bias, off the block's supply figure
* It is read at zero bias, as the pseudores bench reads it, and beside it one
* 50 fF unit of the array, whose corner sets C1 C4 / C2 = 0.16 of a unit.
VDDR vddr 0 {vdd}
IBIASR vddr ibiasr 100n
XBIASR ibiasr rbn1 rbn2 rpg rbt rcn rcp rng vddr 0 nap_bias
XPRBR rng ibiasr rrp rrn vddr 0 nap_prbias
XREQR ra rb ra2 rb2 rrp rrn vddr 0 nap_pseudores
VRA ra 0 dc {vdd/2} ac 0
VRB rb 0 dc {vdd/2}
VRA2 ra2 0 dc {vdd/2} ac 0
VRB2 rb2 0 dc {vdd/2}
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
VUNIT unit 0 dc {vdd/2} ac 0

* Start the floating nets at mid supply
* The summing nodes are held at DC only by the pseudo-resistors, whose current
* at the cold corners lies under ngspice's round-off, so the operating point
* is fragile there. ngspice stops on a nodeset of a net that does not exist.
.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.yp)={vdd/2} v(xdut.yn)={vdd/2}
.nodeset v(xdut.v2p)={vdd/2} v(xdut.v2n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set noaskquit

* Start every operating point with gmin stepping, with no transient fallback
* An operating point that does not converge would otherwise be replaced by a
* 10 us transient, far short of the seconds the summing nodes need, and its
* response read as figures.
set strict_errorhandling
optran 0 1 1 0 1u 0

* Keep the figures in a plot of their own
setplot new
set figures = $curplot

op

.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Read the supply current, IBIAS included
set op_plot = $curplot
let idd_ua = -i(vdd) * 1e6

* Read the gain and phase at 1 kHz
* The magnitude is floored at 1e-30, because ngspice's db() of an exact zero
* leaves no vector and no error. Outputs with no differential signal have no
* phase, so they read 180 degrees, which fails the polarity row.
ac lin 1 1k 1k
set mid_plot = $curplot
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = 20 * log10(mag(response) + 1e-30)
let phase_deg = ph(response) * 180 / pi
if phase_deg le -180
  let phase_deg = phase_deg + 360
end
if mag(response) eq 0
  echo "ac: the outputs carry no differential signal at 1 kHz"
  let phase_deg = 180
end

* Sweep the whole band
ac dec 100 1u 1meg
set sweep_plot = $curplot
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let sweep_db = 20 * log10(mag(response) + 1e-30)
let hz = real(frequency)
let points = length(hz)
let index = vector(points)
let reference_db = {$mid_plot}.gain_db
let under = sweep_db lt reference_db - 3
let f_hp_hz = 1e6
let f_lp_hz = 0

* Split the sweep at its 1 kHz point
let centre = minimum(index + points * (hz lt 999.999))

* Find the corners of a block that amplifies
* Each corner lies between the point next to 1 kHz that is 3 dB down and its
* neighbour towards 1 kHz, with the gain taken as linear in log frequency.
if reference_db lt 20
  echo "ac: the gain at 1 kHz is under 20 dB, so the block does not amplify"
else
  let last = maximum((index + 1) * under * (index lt centre)) - 1
  if last ge 0
    let upper = last + 1
    let share = (reference_db - 3 - sweep_db[last]) / (sweep_db[upper] - sweep_db[last])
    let f_hp_hz = hz[last] * (hz[upper] / hz[last]) ^ share
  else
    echo "ac: the gain does not fall 3 dB down to 1 uHz"
  end
  let above = under * (index gt centre)
  let first = minimum(index + points * (1 - above))
  if first lt points
    let lower = first - 1
    let share = (reference_db - 3 - sweep_db[lower]) / (sweep_db[first] - sweep_db[lower])
    let f_lp_hz = hz[lower] * (hz[first] / hz[lower]) ^ share
  else
    echo "ac: the gain does not fall 3 dB up to 1 MHz"
    let f_lp_hz = 1e6
  end
end

* Read the pseudo-resistor pair at 1 mHz, and its capacitance and the unit's at 1 kHz
* Only these sources drive the AC runs below. The corner follows the mean
* conductance of the pair, because it is the differential response's.
alter vin acmag = 0
alter vra acmag = 1
alter vra2 acmag = 1
ac lin 1 1m 1m
set element_plot = $curplot
let g = (real(i(vrb)) + real(i(vrb2))) / 2
let req_element_tohm = 0
if real(i(vrb)) gt 0 & real(i(vrb2)) gt 0
  let req_element_tohm = 1 / g / 1e12
end
alter vunit acmag = 1
ac lin 1 1k 1k
set caps_plot = $curplot
let omega = 2 * pi * real(frequency)
let cf = (imag(i(vrb)) + imag(i(vrb2))) / 2 / omega
let unit = -imag(i(vunit)) / omega
if unit le 0
  echo "ac: the array unit reads no capacitance"
  let stop = 1 / 0
  quit 1
end

* Infer Req from the high-pass corner and compare it with the element's own
* A Req that gmin or a leak holds would read apart from the element's.
let feedback = 0.16 * unit + cf
let req_inferred_tohm = 1 / (2 * pi * {$sweep_plot}.f_hp_hz * feedback) / 1e12
let req_element = {$element_plot}.req_element_tohm
let req_err_pct = 1e6
if req_element gt 0
  let req_err_pct = (req_inferred_tohm / req_element - 1) * 100
else
  echo "ac: the pseudo-resistor copy passes no in-phase current on one side"
end
let cf_ff = cf * 1e15
let unit_ff = unit * 1e15

* Print the figures
setplot $figures
let idd_ua = {$op_plot}.idd_ua
let gain_db = {$mid_plot}.gain_db
let phase_deg = {$mid_plot}.phase_deg
let f_hp_hz = {$sweep_plot}.f_hp_hz
let f_lp_hz = {$sweep_plot}.f_lp_hz
let req_element_tohm = {$element_plot}.req_element_tohm
foreach name req_inferred_tohm req_err_pct cf_ff unit_ff
  let {$name} = {$caps_plot}.{$name}
end
print gain_db f_hp_hz f_lp_hz idd_ua phase_deg
print req_inferred_tohm req_element_tohm req_err_pct cf_ff unit_ff
.endc

.end
