Jeweltx whole circuit at one LO frequency, carrier, harmonics, range step and device peaks
.option num_threads=1
.include $ROOT/benches/stimulus.sp

* LO frequency, 2.44 GHz unless signoff sim sets lo_frequency with --at
* The band edges of BLE are 2402 and 2480 MHz. The post script takes the same
* frequency from SIGNOFF_LO_FREQUENCY for its windows.
.param lo_frequency=2.44e9
.param period='1/lo_frequency'

.control
set filetype=binary
let settle_start = 3e-9

* Run the high range at code 15
save v(ant)
.include $ROOT/benches/peak_nodes.sp
tran 1p 10n 0 1p
write high.raw v(ant)

* Read the device peaks of the on unit and the switches
.include $ROOT/benches/peaks.sp
let settled = time ge settle_start
let cascode_peak_v = cascode_peak(v(xdut.xstage.cascode_gate3), v(xdut.xstage.unit_p7), v(xdut.xstage.unit_n7), settled)
let drain_crest_v = drain_crest(settled)
let switch_high_v = max(switch_gate_peak(settled), switch_vds_peak(settled))
print cascode_peak_v drain_crest_v switch_high_v

* Run the low range at code 15
alterparam range_on=0
reset
save v(ant)
tran 1p 10n 0 1p
write low.raw v(ant)
.endc
.end
