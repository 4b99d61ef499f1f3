Jeweltx code step from 7 to 8, recovery of VCAS and of the group switched on
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
let period = 1/2.44e9
let step = 4e-9
let count = 10

* Start at code 7 and step to code 8, where group 3 takes its cascode gates off VDD
save v(xdut.vcas) v(xdut.xstage.cascode_gate3)
alterparam code3_on=0
alterparam code0_step=0
alterparam code1_step=0
alterparam code2_step=0
alterparam code3_step=1
alterparam step_at=4n
reset
tran 1p 9.4n 0 1p

* Average each node over whole LO periods, because the replicas ripple VCAS at twice the LO
* The period before the step gives the start, the last two periods the end.
let start = step - period
let finish = step + (count + 1) * period
let stop = finish + period
meas tran vcas_before_v avg v(xdut.vcas) from=$&start to=$&step
meas tran vcas_after_v avg v(xdut.vcas) from=$&finish to=$&stop
meas tran gate_before_v avg v(xdut.xstage.cascode_gate3) from=$&start to=$&step
let vcas_error = vector(count)
let gate_error = vector(count)
let k = 0
while k < count
  let from = step + k * period
  let to = from + period
  meas tran vcas_mean avg v(xdut.vcas) from=$&from to=$&to
  meas tran gate_mean avg v(xdut.xstage.cascode_gate3) from=$&from to=$&to
  let vcas_error[k] = abs(vcas_mean - vcas_after_v)
  let gate_error[k] = abs(gate_mean - vcas_after_v)
  let k = k + 1
end

* Find where each error falls through 1/e of its largest period average
* Interpolate between the two periods around the crossing, and count the time
* from the middle of the largest period.
let vcas_kick_v = vecmax(vcas_error)
let gate_step_v = gate_before_v - vcas_after_v
let vcas_tau_ns = -1
let gate_tau_ns = -1
let vcas_peak = -1
let k = 0
while k < count
  if vcas_peak < 0
    if vcas_error[k] ge vcas_kick_v
      let vcas_peak = k
    end
  else
    if vcas_tau_ns < 0
      if vcas_error[k] lt vcas_kick_v / 2.718
        let fraction = (vcas_error[k - 1] - vcas_kick_v / 2.718) / (vcas_error[k - 1] - vcas_error[k])
        let vcas_tau_ns = (k - 1 + fraction - vcas_peak) * period * 1e9
      end
    end
  end
  if gate_tau_ns < 0
    if gate_error[k] lt gate_step_v / 2.718
      if k eq 0
        let fraction = (gate_step_v - gate_step_v / 2.718) / (gate_step_v - gate_error[0])
        let gate_tau_ns = fraction * 0.5 * period * 1e9
      else
        let fraction = (gate_error[k - 1] - gate_step_v / 2.718) / (gate_error[k - 1] - gate_error[k])
        let gate_tau_ns = (k - 1 + fraction + 0.5) * period * 1e9
      end
    end
  end
  let k = k + 1
end
print vcas_before_v vcas_after_v vcas_kick_v gate_step_v

* Print a time constant only where the node recovered within the run
if vcas_tau_ns ge 0
  print vcas_tau_ns
else
  echo "code_step: VCAS did not recover to 1/e of its kick within the run"
end
if gate_tau_ns ge 0
  print gate_tau_ns
else
  echo "code_step: the cascode gates did not reach 1/e of their step within the run"
end
.endc
.end
