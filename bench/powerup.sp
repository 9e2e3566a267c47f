Power-up of nap_bioamp

* Ramp and bench length, in seconds
.param ramp=1m run_length=3
.csparam run_length={run_length}

* Supply, mid-rail reference and bias, ramped from zero together
VDD vdd 0 pwl(0 0 {ramp} {vdd})
EVCM vcm 0 vdd 0 0.5
IBIAS vdd ibias pwl(0 0 {ramp} 100n)
XDUT inp inn outp outn vcm ibias vdd 0 nap_bioamp

* Output loads
CLOADP outp 0 1p
CLOADN outn 0 1p

* Inputs at VCM
EINP inp vcm 0 0 0
EINN inn vcm 0 0 0

.control
set noaskquit
set strict_errorhandling

* Run from every node at zero
* Set trtol to 1 as in the step bench. With the default of 7 the run at fs,
* 70 C lost the block's symmetry during the ramp and ended with the outputs
* 0.73 and 0.97 V above VCM. At trtol 1, with a 1 ms or a 10 us limit, both
* ended 1.07 mV under it.
option trtol=1
tran 10u $&run_length 0 1m uic

* Read each output's last exit from the 10 mV window about VCM
* The exit lies between the last point outside and the next one, with the
* error taken as linear in time. An output that never leaves the window
* settles at the start of the ramp.
let points = length(time)
let index = vector(points)
let length_ms = run_length * 1e3
foreach side outp outn
  let error = v($side) - v(vcm)
  let {$side}_end_mv = error[points - 1] * 1e3
  let settle = length_ms
  let outside = abs(error) gt 10m
  let last = maximum((index + 1) * outside) - 1
  if last lt 0
    let settle = 0
  else
    if last eq points - 1
      echo "powerup: $side is outside the 10 mV window at the end of the bench"
    else
      let next = last + 1
      let edge = 10m
      if error[last] lt 0
        let edge = -10m
      end
      let share = (edge - error[last]) / (error[next] - error[last])
      let settle = (time[last] + share * (time[next] - time[last])) * 1e3
    end
  end
  let {$side}_settle_ms = settle
end

* Take the later output
let settle_ms = outp_settle_ms
if outn_settle_ms gt outp_settle_ms
  let settle_ms = outn_settle_ms
end

print settle_ms outp_settle_ms outn_settle_ms outp_end_mv outn_end_mv length_ms
.endc

.end
