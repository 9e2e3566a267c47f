Step recovery of nap_bioamp

* Step timing, in seconds
* The run lasts 1.5 s, half as long again as the rows' 1000 ms, so that a
* recovery that misses a row reads the bench's length. It was 3 s until the
* block ran on its extraction, where 41 runs of 3 s took 16 CPU minutes.
.param step_at=10m step_rise=1u run_length=1.5
.csparam step_at={step_at}
.csparam run_length={run_length}

* Supply, mid-rail reference and bias
VDD vdd 0 {vdd}
EVCM vcm 0 vdd 0 0.5
IBIAS vdd ibias 100n
XDUT inp inn outp outn vcm ibias vdd 0 nap_bioamp

* Output loads
CLOADP outp 0 1p
CLOADN outn 0 1p

* Differential step of 100 mV about VCM
VIN drive 0 pwl(0 0 {step_at} 0 {step_at + step_rise} 0.1)
EINP inp vcm drive 0 0.5
EINN inn vcm drive 0 -0.5

* Break the time steps over the 2 ms after the step
* The outputs ring through about a volt for up to 250 us after the step, and
* the charge that the pseudo-resistors pass meanwhile sets the residual that
* then decays through Req. The step control does not watch that charge, so
* the breakpoints hold the steps short: every 0.5 us over the first 0.1 ms,
* where the swing is largest, every 2 us to 0.5 ms and every 25 us to 2 ms.
* Rise, width and fall are equal, as for the power-up tone.
.param tick=0.5u tick_span=0.1m ring_tick=2u ring_span=0.4m slow_tick=25u slow_span=1.5m
VTICK tick 0 pulse(0 1 {step_at} {tick} {tick} {tick} {4 * tick} {tick_span / (4 * tick)})
RTICK tick 0 1meg
VRINGTICK ring_tick 0 pulse(0 1 {step_at + tick_span} {ring_tick} {ring_tick} {ring_tick} {4 * ring_tick} {ring_span / (4 * ring_tick)})
RRINGTICK ring_tick 0 1meg
VSLOWTICK slow_tick 0 pulse(0 1 {step_at + tick_span + ring_span} {slow_tick} {slow_tick} {slow_tick} {4 * slow_tick} {slow_span / (4 * slow_tick)})
RSLOWTICK slow_tick 0 1meg

* Start the floating nets at mid supply
* ngspice stops on a nodeset of a net that does not exist.
.nodeset v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2} v(xdut.yp)={vdd/2} v(xdut.yn)={vdd/2}
.nodeset v(xdut.v2p)={vdd/2} v(xdut.v2n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set noaskquit

* Start from the operating point with gmin stepping, with no transient fallback
set strict_errorhandling
optran 0 1 1 0 1u 0
op

.endc

* Stop on an operating point with a node outside the rails
.include $ROOT/bench/op_check.ctl

.control

* Run the step
* Set trtol to 1, because the default of 7 steps over the fast discharge of the
* summing nodes through the pseudo-resistors while the outputs are saturated.
* At tt, 27 C it read 0.25 V between the outputs 2 ms after the step, where
* steps of 5 us or less read 1.51 V.
option trtol=1
let stop_time = step_at + run_length
tran 10u $&stop_time 0 1m

* Read the output before the step, at its end and at its peak
let vd = v(outp) - v(outn)
let points = length(time)
let index = vector(points)
let before = maximum(index * (time le step_at))
let pre_mv = vd[before] * 1e3
let end_mv = vd[points - 1] * 1e3
let error = vd - vd[before]
let after = time gt step_at
let excursion = abs(error) * after
let far = maximum(index * (excursion ge maximum(excursion)))
let peak_mv = vd[far] * 1e3

* Find the last exit from the 10 mV window
* The exit lies between the last point outside and the next one, with the
* error taken as linear in time.
let length_ms = run_length * 1e3
let settle_ms = length_ms
let outside = (abs(error) gt 10m) * after
let last = maximum((index + 1) * outside) - 1
if last lt 0
  echo "step: the output does not leave the 10 mV window, so no recovery is read"
else
  if last eq points - 1
    echo "step: the output is outside the 10 mV window at the end of the bench"
  else
    let next = last + 1
    let edge = 10m
    if error[last] lt 0
      let edge = -10m
    end
    let share = (edge - error[last]) / (error[next] - error[last])
    let exit = time[last] + share * (time[next] - time[last])
    let settle_ms = (exit - step_at) * 1e3
  end
end

print settle_ms pre_mv end_mv peak_mv length_ms
.endc

.end
