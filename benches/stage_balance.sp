Jeweltx output stage balance, fundamental drain current of each half at code 15
.option num_threads=1
.include $ROOT/ip/cascode_bias.sp

* LO at 2.44 GHz, 30 ps 10-90% edges, no skew between the phases
.param period=409.836p edge=37.5p
.param width='period/2-edge'

* Supply and pins at code 15
Vsupply vdd 0 {vdd}
Vcode code 0 {vdd}

* LO sources of 50 Ohm per phase, each driving all gates of its half
Vlop lop_source 0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
Vlon lon_source 0 pulse({vdd} 0 0 {edge} {edge} {width} {period})
Rlop lop_source gatep 50
Rlon lon_source gaten 50

* Bias, with its replicas on the LO phases, and the stage
Xbias vdd 0 vdd vcas gatep gaten cascode_bias
Xstage vdd 0
+ gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep gatep
+ gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten gaten
+ code code code code vcas drainp drainn output_stage

* Symmetric load, 20 Ohm from VDD to each drain
Rloadp vdd drainp 20
Rloadn vdd drainn 20

.control
save v(vdd) v(drainp) v(drainn)
tran 2p 2.5n 0 2p

* Take the fundamental of each half's current over three LO periods
* Average two windows half a period apart, one led by each half, so that the
* last of the bias settling raises neither half's figure.
let period = 409.836e-12
let stop = 2.5e-9
let phase = 2 * pi * time / period
let current_p = (v(vdd) - v(drainp)) / 20
let current_n = (v(vdd) - v(drainn)) / 20
let cos_p = current_p * cos(phase)
let sin_p = current_p * sin(phase)
let cos_n = current_n * cos(phase)
let sin_n = current_n * sin(phase)
let late_start = stop - 3 * period
let early_stop = stop - period / 2
let early_start = early_stop - 3 * period
meas tran late_cos_p integ cos_p from=$&late_start to=$&stop
meas tran late_sin_p integ sin_p from=$&late_start to=$&stop
meas tran late_cos_n integ cos_n from=$&late_start to=$&stop
meas tran late_sin_n integ sin_n from=$&late_start to=$&stop
meas tran early_cos_p integ cos_p from=$&early_start to=$&early_stop
meas tran early_sin_p integ sin_p from=$&early_start to=$&early_stop
meas tran early_cos_n integ cos_n from=$&early_start to=$&early_stop
meas tran early_sin_n integ sin_n from=$&early_start to=$&early_stop
meas tran dc_p avg current_p from=$&late_start to=$&stop
meas tran dc_n avg current_n from=$&late_start to=$&stop
let scale = 1e3 / (3 * period)
let half_p_ma = scale * (sqrt(late_cos_p^2 + late_sin_p^2) + sqrt(early_cos_p^2 + early_sin_p^2))
let half_n_ma = scale * (sqrt(late_cos_n^2 + late_sin_n^2) + sqrt(early_cos_n^2 + early_sin_n^2))
let imbalance_pct = 200 * (half_p_ma - half_n_ma) / (half_p_ma + half_n_ma)
let dc_p_ma = 1e3 * dc_p
let dc_n_ma = 1e3 * dc_n
print half_p_ma half_n_ma imbalance_pct dc_p_ma dc_n_ma
.endc
.end
