Jeweltx code step from 7 to 8, recovery of VCAS and of the group switched on
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
let step = 4e-9
let stop = 8e-9

* Start at code 7 and step to code 8, where group 3 takes its cascode gates off VDD
save v(xdut.vcas) v(xdut.xstage.cascode_gate3) v(vdd)
alterparam code3_on=0
alterparam code0_step=0
alterparam code1_step=0
alterparam code2_step=0
alterparam code3_step=1
alterparam step_at=4n
reset
tran 1p 8n 0 1p

* Take the levels before the step and at the end
meas tran vcas_before_v avg v(xdut.vcas) from=3.2e-9 to=4e-9
meas tran vcas_after_v avg v(xdut.vcas) from=7.2e-9 to=$&stop
meas tran gate_before_v avg v(xdut.xstage.cascode_gate3) from=3.2e-9 to=4e-9

* Find the kick and the last time each node lay more than 1/e of its step away
* The last crossing, not the first, is taken so that the LO ripple on VCAS
* cannot end the recovery early.
let after = time ge step
let vcas_error = abs(v(xdut.vcas) - vcas_after_v) * after
let vcas_kick_v = vecmax(vcas_error)
let vcas_late = time * (vcas_error gt vcas_kick_v / 2.718)
let vcas_peak_time = vecmax(time * (vcas_error ge vcas_kick_v))
let vcas_tau_ns = (vecmax(vcas_late) - vcas_peak_time) * 1e9
let gate_error = abs(v(xdut.xstage.cascode_gate3) - vcas_after_v) * after
let gate_step_v = gate_before_v - vcas_after_v
let gate_late = time * (gate_error gt gate_step_v / 2.718)
let gate_tau_ns = (vecmax(gate_late) - step) * 1e9
print vcas_before_v vcas_after_v vcas_kick_v vcas_tau_ns gate_step_v gate_tau_ns
.endc
.end
