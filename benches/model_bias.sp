Jeweltx model parameters, group currents and bias from operating points
.option num_threads=1

* Hold the unit gates of every on group high, as the window bench does
* The LO buffer holds a parked group's unit gates low. One replica is held on and
* the other off, so that it carries the divider current as a unit does in DC. Each
* copy of bias and stage has its own code, and each drain returns to vdd through a
* 0 V source that reads its current.
Vsupply vdd 0 {vdd}

* Group 0 alone
Xbias1 vdd 0 vdd vcas1 vdd 0 cascode_bias
Xstage1 vdd 0
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 0 0 vcas1 drainp1 drainn1 output_stage
Vdrainp1 vdd drainp1 0
Vdrainn1 vdd drainn1 0

* Group 1 alone
Xbias2 vdd 0 vdd vcas2 vdd 0 cascode_bias
Xstage2 vdd 0
+ 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 vcas2 drainp2 drainn2 output_stage
Vdrainp2 vdd drainp2 0
Vdrainn2 vdd drainn2 0

* Group 2 alone
Xbias4 vdd 0 vdd vcas4 vdd 0 cascode_bias
Xstage4 vdd 0
+ 0 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 vdd 0 vcas4 drainp4 drainn4 output_stage
Vdrainp4 vdd drainp4 0
Vdrainn4 vdd drainn4 0

* Group 3 alone
Xbias8 vdd 0 vdd vcas8 vdd 0 cascode_bias
Xstage8 vdd 0
+ 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 vdd vcas8 drainp8 drainn8 output_stage
Vdrainp8 vdd drainp8 0
Vdrainn8 vdd drainn8 0

* Every group, code 15
Xbias15 vdd 0 vdd vcas15 vdd 0 cascode_bias
Xstage15 vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vcas15 drainp15 drainn15 output_stage
Vdrainp15 vdd drainp15 0
Vdrainn15 vdd drainn15 0

.control
* Read the group currents at the corner
op
let current0_a = i(vdrainp1)
let current1_a = i(vdrainp2)
let current2_a = i(vdrainp4)
let current3_a = i(vdrainp8)
let current15_a = i(vdrainp15)
let current15_n_a = i(vdrainn15)
let vcas_v = v(vcas15)
print current0_a current1_a current2_a current3_a current15_a current15_n_a vcas_v

* Step the supply either side of the corner's
let supply = v(vdd)
let step = 0.06
let low = supply - step
let high = supply + step
dc vsupply $&low $&high $&step
let supply_low_v = v(vdd)[0]
let supply_high_v = v(vdd)[2]
let current15_supply_low_a = i(vdrainp15)[0]
let current15_supply_high_a = i(vdrainp15)[2]
let vcas_supply_low_v = v(vcas15)[0]
let vcas_supply_high_v = v(vcas15)[2]
print supply_low_v supply_high_v current15_supply_low_a current15_supply_high_a vcas_supply_low_v vcas_supply_high_v

* Step the temperature either side of the corner's, 25 K
dc temp $temp_low $temp_high 25
let current15_temp_low_a = i(vdrainp15)[0]
let current15_temp_high_a = i(vdrainp15)[2]
let vcas_temp_low_v = v(vcas15)[0]
let vcas_temp_high_v = v(vcas15)[2]
print current15_temp_low_a current15_temp_high_a vcas_temp_low_v vcas_temp_high_v
.endc
.end
