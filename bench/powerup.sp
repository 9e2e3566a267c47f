Power-up of nap_bioamp

* Ramp, bench length, test tone and settling window, in seconds and volts
* The run lasts 1.5 s, half as long again as the rows' 1000 ms, so that a
* start that misses a row reads the bench's length. It was 3 s until the
* block ran on its extraction, where 41 runs of 3 s took 31 CPU minutes.
* The tone lasts 10 ms, 5 cycles to settle and 5 to read. Its 20 ms took 3564
* of the 5242 points and most of the 33 s of the run at tt_27 on the extraction;
* 10 ms takes 24 s there, and the tone's gain moved by 0.0001 dB.
.param ramp=1m run_length=1.5 tone_length=10m tone_hz=1k tone_amp=100u window=10m
.param tone_at={run_length - tone_length}
.csparam run_length={run_length}
.csparam tone_at={tone_at}
.csparam tone_hz={tone_hz}
.csparam tone_amp={tone_amp}
.csparam window={window}

* Supply, mid-rail reference and bias, ramped from zero together
* The operating point and the AC reading take the DC values, and the run
* from zero takes the ramps.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
EVCM vcm 0 vdd 0 0.5
IBIAS vdd ibias dc 100n pwl(0 0 {ramp} 100n)
XDUT inp inn outp outn vcm ibias vdd 0 nap_bioamp

* Output loads
CLOADP outp 0 1p
CLOADN outn 0 1p

* Differential test tone about VCM over the run's last 10 ms
VIN drive 0 dc 0 ac 1 sin(0 {tone_amp} {tone_hz} {tone_at})
EINP inp vcm drive 0 0.5
EINN inn vcm drive 0 -0.5

* Break the time steps every 25 us while the tone runs, 40 points a cycle
* Each edge of this pulse is a breakpoint of the transient, so the tone is
* sampled finely although the run's time step limit is 1 ms. The edges are
* evenly spaced, because after a breakpoint ngspice steps a tenth of the gap to
* the next: edges 1 us and 11.5 us apart took 19177 points and 66 s at tt_27,
* these 6701 points and 24 s, and the tone's gain moved by 0.0005 dB. ngspice
* takes a zero pulse width as the run's length, so rise, width and fall are
* equal.
VTICK tick 0 pulse(0 1 {tone_at} 25u 25u 25u 100u)
RTICK tick 0 1meg

* Break the time steps every 20 us over the ramp and the 2 ms after it
* The summing nodes float, and the charge that the ramp leaves on them decays
* only through Req. The step control does not watch that charge, so the
* breakpoints hold the steps short.
.param ramp_tick=20u ramp_span={ramp + 2m}
VRAMPTICK ramp_tick 0 pulse(0 1 0 {ramp_tick} {ramp_tick} {ramp_tick} {4 * ramp_tick} {ramp_span / (4 * ramp_tick)})
RRAMPTICK ramp_tick 0 1meg

* Start the floating nets at mid supply for the operating point
* ngspice stops on a nodeset of a net that does not exist.
.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.yp)={vdd/2} v(xdut.yn)={vdd/2}
.nodeset v(xdut.v2p)={vdd/2} v(xdut.v2n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set noaskquit
set strict_errorhandling

* Find the operating point as the ac bench does, with no transient fallback
optran 0 1 1 0 1u 0
op
set op_plot = $curplot

.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Keep the operating point of the differential output and the summing nodes
let op_diff = v(outp) - v(outn)
let op_xp = v(xdut.xp)
let op_xn = v(xdut.xn)
let op_yp = v(xdut.yp)
let op_yn = v(xdut.yn)

* Read the gain at 1 kHz as the ac bench does
ac lin 1 $&tone_hz $&tone_hz
set ac_plot = $curplot
let ac_gain_db = 20 * log10(mag((v(outp) - v(outn)) / (v(inp) - v(inn))) + 1e-30)

* Run from every node at zero
* Set trtol to 1 as in the step bench. With the default of 7 the run at fs,
* 70 C lost the block's symmetry during the ramp and ended with the outputs
* 0.73 and 0.97 V above VCM. At trtol 1, with a 1 ms or a 10 us limit, both
* ended 1.07 mV under it.
option trtol=1
tran 10u $&run_length 0 1m uic
set tran_plot = $curplot

* Read each trace's last exit from its window before the tone starts
* The window is 10 mV about the trace's own operating-point value. The exit
* lies between the last point outside and the next one, with the error taken
* as linear in time. A trace still outside when the tone starts reads the
* bench's length, and one that never leaves the window reads 0.
let points = length(time)
let index = vector(points)
let length_ms = run_length * 1e3
let before_tone = time lt tone_at
let diff = v(outp) - v(outn)
let diff_error = diff - {$op_plot}.op_diff
let xp_error = v(xdut.xp) - {$op_plot}.op_xp
let xn_error = v(xdut.xn) - {$op_plot}.op_xn
let yp_error = v(xdut.yp) - {$op_plot}.op_yp
let yn_error = v(xdut.yn) - {$op_plot}.op_yn
let settled = 1
foreach trace diff xp xn yp yn
  let error = {$trace}_error
  let outside = (abs(error) gt window) * before_tone
  let last = maximum((index + 1) * outside) - 1
  let settle = 0
  if last ge 0
    let next = last + 1
    if before_tone[next] eq 0
      echo "powerup: $trace is outside its window when the tone starts"
      let settle = length_ms
      let settled = 0
    else
      let edge = window
      if error[last] lt 0
        let edge = -window
      end
      let share = (edge - error[last]) / (error[next] - error[last])
      let settle = (time[last] + share * (time[next] - time[last])) * 1e3
    end
  end
  let {$trace}_settle_ms = settle
  let {$trace}_end_mv = error[maximum(index * before_tone)] * 1e3
end
let sum_settle_ms = xp_settle_ms
foreach trace xn yp yn
  let candidate = {$trace}_settle_ms
  if candidate gt sum_settle_ms
    let sum_settle_ms = candidate
  end
end

* Read the tone's amplitude at the output over its last 5 cycles
* The output is projected on the tone's sine and cosine, each integrated over
* whole cycles, which rejects the output's constant and slow parts.
let omega = 2 * pi * tone_hz
let phase = omega * (time - tone_at)
let in_phase = integ(diff * sin(phase))
let quadrature = integ(diff * cos(phase))
* Allow 1 ns past the start, because the breakpoint there can land a rounding
* error late, and the step before it would let the output's constant into the
* reading.
let start = tone_at + 5 / tone_hz
let first = maximum(index * (time le start + 1n))
let final = points - 1
let span = time[final] - time[first]
let a_part = 2 * (in_phase[final] - in_phase[first]) / span
let b_part = 2 * (quadrature[final] - quadrature[first]) / span
let tone_gain_db = 20 * log10(sqrt(a_part ^ 2 + b_part ^ 2) / tone_amp + 1e-30)
let tone_err_db = tone_gain_db - {$ac_plot}.ac_gain_db

* Take the later time, or the bench's length when the block has not started
let settle_ms = diff_settle_ms
if sum_settle_ms gt settle_ms
  let settle_ms = sum_settle_ms
end
if settled eq 0
  let settle_ms = length_ms
end
if abs(tone_err_db) gt 1
  echo "powerup: the tone's gain is $&tone_err_db dB off the small-signal gain"
  let settle_ms = length_ms
end
let ac_gain_db = {$ac_plot}.ac_gain_db
if ac_gain_db lt 20
  echo "powerup: the gain at 1 kHz is under 20 dB, so the block does not amplify"
  let settle_ms = length_ms
end

* Print the figures
print settle_ms diff_settle_ms sum_settle_ms xp_settle_ms xn_settle_ms yp_settle_ms yn_settle_ms
print diff_end_mv xp_end_mv xn_end_mv yp_end_mv yn_end_mv
print tone_gain_db ac_gain_db tone_err_db length_ms
.endc

.end
