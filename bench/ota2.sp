Open-loop response of nap_ota2

* Supply, mid-rail reference and bias
VDD vdd 0 {vdd}
EVCM vcm 0 vdd 0 0.5
IBIAS vdd ibias 100n
XBIAS ibias bn1 bn pg bt cn cp ng vdd 0 nap_bias
XDUT pin_p pin_n outp outn vcm pg bt bn cn cp ng vdd 0 nap_ota2

* Output loads
* Each output drives C4 to ground and C2 in series with C1 and the input
* capacitance Cin2 of A2. The series value is set in the control section
* once Cin2 has been read.
CLOADP outp 0 1p
CLOADN outn 0 1p

* Unity DC feedback
* Each input inverts to the output it folds to (INP to OUTN), so the loop
* through the inductors is negative and the differential gain is positive.
LFBP outn inp 1e12
LFBN outp inn 1e12

* Differential drive
* VIN is the differential input (INP - INN), split in antiphase. Its noise
* reading is therefore the differential input-referred noise.
VIN drive 0 dc 0 ac 1
EDRVP drive_p 0 drive 0 0.5
EDRVN drive_n 0 drive 0 -0.5
CINP drive_p inp 1m
CINN drive_n inn 1m
VSENSEP inp pin_p 0
VSENSEN inn pin_n 0

* Pivot for accuracy rather than sparsity
* The inductors and coupling capacitors span many decades of admittance. At the
* default pivrel of 1e-3, once gmin stepping had run, a behavioural amplifier
* read 0.45 mV of false output common mode and garbage phase above a few kHz.
.option pivrel=0.1 savecurrents

.control
set noaskquit
set strict_errorhandling

* Set the block's capacitors and read the inductor from the netlist
let c1 = 100e-15
let c2 = 1.25e-12
let c4 = 100e-15
let inductor = @lfbp[inductance]


* Find the operating point by a direct Newton step, then by gmin stepping and
* source stepping, with no transient fallback
* Save node voltages beside the device currents, which the queries of the
* load and the inductor above would otherwise leave out of the plot.
optran 1 1 1 0 1u 0
save all
op
set op_plot = $curplot
.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Save node voltages and source currents only from here on
* Device currents are saved for the operating point alone, because ngspice
* can't save a resistor's current in an AC analysis.
delete all
save all

* Keep the figures in a plot of their own
setplot new
set figures = $curplot

* Read the operating point
setplot $op_plot
let idd_ua = -i(vdd) * 1e6
let vop_mv = (v(outp) - v(vcm)) * 1e3
let von_mv = (v(outn) - v(vcm)) * 1e3
let vos_mv = (v(outp) - v(outn)) * 1e3

* Take the output farther from VCM as the common-mode figure
let outp_farther = abs(vop_mv) ge abs(von_mv)
let vocm_mv = outp_farther * vop_mv + (1 - outp_farther) * von_mv

* Read the folded branch currents, the currents of the NMOS cascodes
shell rm -f branch.raw
shell python3 $ROOT/bench/ota_branch.py op_check.raw cells.spice nap_ota2 xdut branch.raw
load branch.raw
set branch_plot = $curplot
strcmp branch_same $branch_plot $op_plot
if $branch_same = 0
  echo "ota2: the folded branch currents can't be read"
  let stop = 1 / 0
  quit 1
end
let branch_outp_na = branch_outp * 1e9
let branch_outn_na = branch_outn * 1e9
let outp_less = branch_outp_na le branch_outn_na
let branch_na = outp_less * branch_outp_na + (1 - outp_less) * branch_outn_na

* Read the input capacitance of one side
ac lin 1 100k 100k
set cin_plot = $curplot
let cin_ff = imag(i(vsensep) / v(pin_p)) / (2 * pi * real(frequency)) * 1e15
let cin2 = cin_ff * 1e-15
let beta = c2 / (c1 + c2 + cin2)
let cl = c2 * (c1 + cin2) / (c1 + c2 + cin2) + c4

* Load each output as in the block
alter cloadp = cl
alter cloadn = cl
let cl_ff = @cloadp[capacitance] * 1e15
echo "ota2: Cin2 $&cin_ff fF, load $&cl_ff fF, feedback factor $&beta"

* Read the DC gain at 10 Hz
* The in-phase part of 1/A is 1/A0 while the output node sets the only pole
* below the reading, because the load capacitance and the inductor add only
* quadrature terms there. The same reading bounds the output resistance, and
* the inductor must exceed it a hundredfold or the reading is refused.
ac lin 1 10 10
set gain_plot = $curplot
let gain = (v(outp) - v(outn)) / (v(pin_p) - v(pin_n))
let omega = 2 * pi * real(frequency)
if real(gain) le 0
  echo "ota2: the gain at 10 Hz has no positive in-phase part, so the DC feedback is not negative"
  let stop = 1 / 0
  quit 1
end
let inverse = 1 / gain
let gain_db = -db(real(inverse))
let susceptance = omega * {$cin_plot}.cl - 1 / (omega * inductor)
let r_out = imag(inverse) / real(inverse) / susceptance
if r_out le 0
  echo "ota2: the gain does not lag at 10 Hz, so its output resistance can't be read"
  let stop = 1 / 0
  quit 1
end
let inductor_ratio = omega * inductor / r_out
echo "ota2: the inductor is $&inductor_ratio times the output resistance at 10 Hz"
if inductor_ratio lt 100
  echo "ota2: the inductor is under 100 times the output resistance at 10 Hz"
  let stop = 1 / 0
  quit 1
end

* Find the unity-gain crossing and the phase there
* The phase is unwrapped from 1 Hz, where it lies near the DC phase of zero.
ac dec 100 1 1g
set sweep_plot = $curplot
let response = (v(outp) - v(outn)) / (v(pin_p) - v(pin_n))
let response_db = db(response)
let response_deg = cph(response) * 180 / pi
let crossing_hz = 0
meas ac crossing_hz when response_db=0 fall=1
if crossing_hz le 0
  echo "ota2: the gain does not fall through unity up to 1 GHz"
  let stop = 1 / 0
  quit 1
end
meas ac crossing_deg find response_deg at=crossing_hz

* Refuse a gain that comes back above unity higher up
* A margin read at the first crossing would hide the second.
let above = real(frequency) gt crossing_hz
let peak_db = maximum(response_db * above - 1000 * (1 - above))
if peak_db ge 0
  echo "ota2: the gain rises through unity again above $&crossing_hz Hz"
  let stop = 1 / 0
  quit 1
end
let ugf_hz = crossing_hz
let pm_deg = 180 + crossing_deg

* Find the crossing of A2's loop in the block
let loop_db = response_db + db({$cin_plot}.beta)
let loop_hz = 0
meas ac loop_hz when loop_db=0 fall=1
if loop_hz le 0
  echo "ota2: the loop gain does not fall through unity up to 1 GHz"
  let stop = 1 / 0
  quit 1
end
meas ac loop_deg find response_deg at=loop_hz
let loop_pm_deg = 180 + loop_deg

* Integrate the input-referred noise density
* The density is integrated here because ngspice's inoise_total scales each
* step by the gain at its upper end. On a gain that falls 20 dB a decade, at 50
* points a decade, that reads 2.3 % high.
noise v(outp, outn) vin dec 50 10 10k
setplot previous
set noise_plot = $curplot
let density = inoise_spectrum * inoise_spectrum
let area = integ(density)
let vn_uvrms = sqrt(area[length(area) - 1]) * 1e6

* Print the figures
setplot $figures
foreach name idd_ua vocm_mv vop_mv von_mv vos_mv
  let {$name} = {$op_plot}.{$name}
end
foreach name branch_na branch_outp_na branch_outn_na
  let {$name} = {$branch_plot}.{$name}
end
let cin_ff = {$cin_plot}.cin_ff
let gain_db = {$gain_plot}.gain_db
let ugf_hz = {$sweep_plot}.ugf_hz
let pm_deg = {$sweep_plot}.pm_deg
let loop_pm_deg = {$sweep_plot}.loop_pm_deg
let vn_uvrms = {$noise_plot}.vn_uvrms
print idd_ua vocm_mv vop_mv von_mv vos_mv cin_ff
print branch_na branch_outp_na branch_outn_na
print gain_db ugf_hz pm_deg loop_pm_deg vn_uvrms
.endc

.end
