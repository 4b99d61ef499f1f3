Jeweltx switching of EN and RANGE in one run, code 15
.option num_threads=1
.include $ROOT/benches/stimulus.sp

.control
set filetype=binary

* Set the changes
* EN rises from low with the high range, RANGE falls and rises again, and EN
* falls. The carrier settles within 5 ns of EN and within 45 ns of a RANGE
* change at fast_cold, so each segment leaves about twice that and two final
* windows of eight LO periods.
let en_rise = 3n
let range_fall = 28n
let range_rise = 128n
let en_fall = 228n
let stop = 243n
alterparam en_on = 0
alterparam en_change = $&en_rise
alterparam en_return = $&en_fall
alterparam range_change = $&range_fall
alterparam range_return = $&range_rise
reset

* Save what the figures need
save v(ant) v(en) v(range)
.include $ROOT/benches/peak_nodes.sp

* Run every change
tran 1p $&stop 0 1p
write switching.raw v(ant) v(en) v(range)
let time_steps = length(time)
print time_steps

* Read the device peaks from each change to the next
.include $ROOT/benches/peaks.sp
let during = (time ge en_rise) * (time lt range_fall)
let en_rise_stage_peak_v = stage_peak(during)
let en_rise_switch_peak_v = switch_peak(during)
let during = (time ge range_fall) * (time lt range_rise)
let range_fall_stage_peak_v = stage_peak(during)
let range_fall_switch_peak_v = switch_peak(during)
let during = (time ge range_rise) * (time lt en_fall)
let range_rise_stage_peak_v = stage_peak(during)
let range_rise_switch_peak_v = switch_peak(during)
let during = time ge en_fall
let en_fall_stage_peak_v = stage_peak(during)
let en_fall_switch_peak_v = switch_peak(during)
print en_rise_stage_peak_v en_rise_switch_peak_v range_fall_stage_peak_v range_fall_switch_peak_v
print range_rise_stage_peak_v range_rise_switch_peak_v en_fall_stage_peak_v en_fall_switch_peak_v
.endc
.end
