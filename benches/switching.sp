Jeweltx switching of EN and RANGE in one run, code 15
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary

* Set the changes and the end of the run
* EN rises from low with the high range, RANGE falls and rises again, and EN
* falls. The carrier settles within 5 ns of EN and within 45 ns of a RANGE
* change at fast_cold, so each segment leaves about twice that and two final
* windows of eight LO periods.
compose changes values 3e-9 28e-9 128e-9 228e-9 243e-9
set names = ( en_rise range_fall range_rise en_fall )
let en_rise = changes[0]
let range_fall = changes[1]
let range_rise = changes[2]
let en_fall = changes[3]
let stop = changes[4]
alterparam en_on = 0
alterparam en_change = $&en_rise
alterparam range_change = $&range_fall
alterparam range_return = $&range_rise
alterparam en_return = $&en_fall
reset

* Save what the figures need
save v(ant) v(en) v(range)
.include $ROOT/benches/peak_nodes.sp

* Define the device peaks on a run of two steps
* ngspice evaluates every function over the current vectors as it defines it.
* Over 60,000 time points the definitions alone took 4 GB.
tran 1p 2p
.include $ROOT/benches/peaks.sp

* Run every change
* Give the save list again, because a reset drops it.
reset
save v(ant) v(en) v(range)
.include $ROOT/benches/peak_nodes.sp
tran 1p $&stop 0 1p
write switching.raw v(ant) v(en) v(range)
let time_steps = length(time)
print time_steps

* Read the device peaks from each change to the next
* Each group of devices takes a command of its own. A call that nests them all
* held 2.5 GB over 60,000 time points.
foreach index 1 2 3 4
  let during = (time ge changes[$index - 1]) * (time lt changes[$index])
  let cascode = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), during)
  let lo = lo_peak(v(xdut.gatep7), v(xdut.gaten7), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), during)
  let bypass_gate = bypass_gate_peak(during)
  let arm_gate = arm_gate_peak(during)
  let load_gate = load_gate_peak(during)
  let switch_vds = switch_vds_peak(during)
  let stage = max(cascode, lo)
  let switches = max(max(bypass_gate, arm_gate), max(load_gate, switch_vds))
  echo "{$names[$index]}_stage_peak_v = $&stage"
  echo "{$names[$index]}_switch_peak_v = $&switches"
end
.endc
.end
