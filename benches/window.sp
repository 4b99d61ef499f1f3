Jeweltx power window, one unit cell with its cascode bias
.option num_threads=1

* Supply and pins
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vcode code 0 {vdd}
Vgate gate 0 {vdd}

* Bias and stage, every LO gate held high
* One replica is held on and the other off, so the one carries the whole divider
* current as a unit does in DC. The transient edge term is not in this bench.
Xbias vdd 0 en vcas gate 0 cascode_bias
Xstage vdd 0
+ gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate
+ gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate
+ code code code code vcas drainp drainn output_stage
Vdrainp drainp 0 {vdd}
Vdrainn drainn 0 {vdd}

* Sweep one drain through the knee
.dc Vdrainp 0 1.8 0.005

.control
run
let iunit = -i(Vdrainp) / 15
let supply = v(vdd)[0]
meas dc unit_a find iunit when v(drainp)=$&supply
meas dc vcas_v find v(vcas) when v(drainp)=$&supply
let target = 0.9 * unit_a
meas dc knee_v when iunit=$&target cross=1
let unit_ua = unit_a * 1e6
let swing_down_v = supply - knee_v
print unit_ua vcas_v knee_v swing_down_v
.endc
.end
